# Selector bench: buffers still settling during the steps

## What failed
With the first step at 6.25 ns (ten periods), the ninth step, which repeats input 0, read its
delay 7.4 ps away from the first step's at ss_hot, sample 1, and 0.66 to 1.63 ps away at tt with
the cells tried. The deviations drifted from the first step to the last, so part of the skew
figure was the run's own drift.

## Cause
The buffers' capacitively coupled stages find their bias over several nanoseconds (see the
spacing notes on settling), and the selector, whose own transitions take 100 to 150 ps at
ss_hot, turns the small change of the phase edges' shape into delay.

## Fix
The first step now starts at 18.75 ns (30 periods). At ss_hot, sample 1, the repeat then differs
by 0.83 ps, and the skew read 9.49 ps against 8.41 ps before, so the selector's own skew is not
a product of the drift. The run grew from 40 to 52.5 ns.

## Run
`benches/selector_mismatch.sp` by hand at tt and ss_hot, seed 1, in `build/selector/h2/` and
`build/selector/h2long/`.
