# DC-coupled inverters behind one self-biased stage amplified every offset

## What failed
The first third-round buffer coupled d2 into four inverter cells biased at their own threshold by a resistor from their output, followed by DC-coupled inverters of 4, 6 and 5 cells and the delay trim on the last inner node. Without mismatch it met its rows at tt, ss_hot and ff_cold. Under mismatch at ss_hot (seeds 1 to 6, `build/buffer_helper/mm.py`) buffer A's duty read 50.0, 47.2, 59.9, 45.7, 56.9 and 44.8 %, and the pair's delay difference reached 31 ps. A run of the same deck to 30 ns showed these figures settled. Group runs at ss_hot, seeds 3 and 6, put about plus or minus 5 % of duty and 25 ps on each of two groups, the coupled inverter and the first DC-coupled inverter. Every other group gave under 3 ps.

## Cause
A DC-coupled inverter biased at its threshold has much more gain at DC than at 1.6 GHz. An offset of its threshold against the coupled stage's output is amplified by the DC gain down the chain, while the signal is amplified only by the gain at 1.6 GHz, and at ss_hot the coupled stage's output swings only 0.38 to 0.79 V. A 5 mV source put in series with the first inverter's input moved the duty by 2.9 % and the rising edge by 9 ps at ss_hot, against the 2 ps that the slope of y (2.4 V/ns) alone would give. A larger first inverter halves the threshold sigma but loads y, which cuts the swing further.

## Fix
The coupled inverter now takes its bias from the output o through the feedback resistor, five inversions on, so the loop holds the mean of o at the inverter's own threshold and corrects every offset behind the coupling capacitor. The nmos of the coupled cells was widened to 1.25 um to put that threshold at half of vdd. With the final cell, `signoff sim` of `buffer_mismatch` with five samples at each of tt, ss_hot and ff_cold gave buffer A's duty from 49.77 to 50.81 % and a pair delay difference of at most 3.0 ps.

## Run
`build/buffer_helper/mm.py` on `build/buffer_helper/v6b/buffer.sp` (deck `benches/buffer_mismatch.sp`), `signoff sim signoff/noatak.toml buffer_mismatch --samples 5` on the final cell, group runs with `build/buffer_helper/groups.py`, and the offset source in `build/buffer_helper/v6o/buffer.sp`.
