# VCO: no start-up in band 0 at ss_hot

## What failed

The first full bench run at ss_hot stopped with "measure tper trig(TARG): out of interval" at band 0, vctrl 0.3 and 0.45 V. A longer scratch run (`vco_ss0`, ss_hot) showed the band 0 swing at vctrl 0.3 V falling from 0.19 V to 0.09 V peak to peak over 24 ns, so the oscillator was only ringing down from its kick.

## Cause

With an 80 um pair and 10 um switch units the loop gain was close to one in this corner. The pair gave 15.5 mS at 1.8 mA against about 13 mS needed. In band 0 every switch is closed, and the unit switch resistance of about 90 Ohm at 125 C gave the bank a Q of about 12, adding to the coil loss.

The bench also counted 16 periods inside a 6 ns window, which does not fit below about 2.8 GHz, so a slow band could fail the measurement even while oscillating.

## Fix

The pair was widened to 140 um and the switch unit to 20 um. In the same scratch run the band 0 swing then grew and held at 0.32 V peak to peak. The bank capacitors, varactors and fixed capacitors were resized to restore the tuning range at tt. The bench now counts 12 periods and reports points without oscillation in `vco_dead_points_count` instead of stopping.
