# VCO: oscillation died with a 30 um pair

## What failed

With a 30 um cross-coupled pair at about 1.5 mA a side, the scratch run `vco_t1` at tt showed the single-ended swing falling from 0.35 V to 0.12 V peak to peak over 15 ns at vctrl 0.3 V. The oscillator was decaying from its initial kick, not starting.

## Cause

The pair ran at a VGS of 0.71 V, with its sources raised 0.31 V above the bulk. Its gm was too close to the 8 mS that the tank loss (about 250 Ohm differential from an ac run of the tank alone) calls for.

## Fix

The pair was widened to 80 um (32 fingers of 2.5 um). The swing then grew and held at 0.45 to 0.52 V peak to peak in the same run. It was widened again later for ss_hot (see vco-ss-hot-startup.md).
