# Self-biased differential amplifier buffer lost its duty cycle at ss_hot

## What failed
The first buffer used a self-biased complementary differential amplifier followed by two inverters. At tt the duty cycle was 49.7 % (50.7 % at 30 % less input), but at ss_hot it was 45.7 % and 38.9 %. Its input capacitance was also unequal (17 fF on ip, 27 fF on in) because of the Miller effect on the output branch.

## Cause
The amplifier output is taken from one branch only, so its rising and falling edges come from different devices. At the slow corner it no longer swings to the rails, and the next inverter slices it away from its centre.

## Fix
The buffer is now a pseudo-differential pair of inverters biased at their own trip point by a replica in the interpolator, with a weak cross-coupled pair at the second stage. The buffer bench now gives 50.0 % and 50.5 % at tt, 49.8 % and 50.1 % at ss_hot, and 50.7 % and 51.1 % at ff_cold, with about 6 fF on each input.

## Run
Scratch deck `/tmp/interp/bb.sp` at tt, ss_hot and ff_cold.
