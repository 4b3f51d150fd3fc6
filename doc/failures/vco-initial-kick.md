# VCO bench: a large initial imbalance overdrove the tank

## What failed

The first start-up used `.ic v(outp)=1.1 v(outn)=0.9`. In the scratch run `vco_t3` at tt the swing in the first 3 ns was 1.7 V peak to peak against 0.49 V once settled. A device voltage check over the whole transient would have reported this kick as a breakdown risk.

## Cause

The coil is nearly a short at DC, so the operating point with 0.2 V forced across it carried about 85 mA through the windings. That energy is released into the tank at the start of the transient.

## Fix

The bench now starts from a 20 mV imbalance (about 4 mA in the coil) and measures only from 6 ns to 12 ns. In that run the weakest band (band 0) was within 1 % of its final swing after 3 ns.
