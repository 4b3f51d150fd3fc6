# Trimmed spacing at ss_hot sample 1 made worse by the later rounds

In CI at 9708f87 the spacing bench met spacing_trimmed in fourteen of fifteen samples (0.09 to
0.25 degree) and missed it at ss_hot sample 1 with 6.66 degrees against 2.5. The untrimmed error of
that sample is 5.24 degrees.

Round 1 ended near the target. Calibration on the plant linearised about mid codes chose
capacitor codes 9, 9, 9, 7, 9, 8, 8, 7, and the transistors at those codes gave 0.94 degree, but
their positions missed the model's by up to 0.82 degree, so the bench linearised again. Both later
linearisations read the capacitor step of pair 2 as 0.95 degree a code, against 0.42 to 0.58 for
the other pairs, and round 2 ended at 0.95 degree with the same 0.85 degree miss. In round 3 the
coarse step then stepped pair 2 for fourteen passes and left cells 2 and 6 at codes 3 and 12, far
outside the span the plant was linearised over, where the transistors sit 4.57 degrees from the
prediction. The trimmed figure comes from that last run.

The cause is the linearising run, which moves every capacitor code by two at once. A capacitor
code changes the load on its quadrature line, so a pair's step read with all eight codes moved is
not its step alone, and at ss_hot pair 2's reading is about twice the others'. The 0.2 degree
test is also tighter than round 1's transistors needed.

The fix is to read each pair's capacitor step from runs that move that pair's two codes alone (or
in opposite directions on the two quadrature lines), to hold the coarse step of a resumed round
within the span of its linearisation, and to keep the best transistor run where a later round
reads worse. This is the second recorded attempt on the row. The first, at ss_hot sample 3 of the
previous bench, is in spacing-trimmed-ss-hot-trim-range.md.

## Fix

The bench now keeps the steps read about mid codes for every later round. The plant about the
codes a round chose takes the transistors' edges there as its base, so the model is exact at those
codes and only the steps for the next moves can be off. Capacitor codes move only at the start of
a run, held 64 cycles after, and a round that keeps the capacitor codes of the run before reads
after twelve cycles, so such a round costs about a quarter of a run. By hand at ss_hot sample 1 (`python -m noatak.spacing --corner ss_hot --seed 1`, schematic
buffers, extracted interpolator, one sampler's instants for all eight): round 1 gave 1.32 degrees
with a miss of 1.01 degree, round 2 0.51 degree (miss 0.44), and round 3 0.25 degree (miss 0.18),
in 944 s of CPU. Which figure CI reads is in the README's spacing table.
