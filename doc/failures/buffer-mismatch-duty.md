# Buffer duty cycle under mismatch still spreads too far

## What failed
With the present buffer, the mismatch deck at code 16 gave these duty cycles for seeds 1 to 5:

| corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| tt | 50.96 | 51.40 | 49.64 | 51.36 | 51.72 |
| ss_hot | 50.48 | 51.22 | 48.64 | 51.10 | 51.88 |
| ff_cold | 50.74 | 51.23 | 49.76 | 51.28 | 51.46 |

Two of the fifteen lie above the 51.5 % limit. Seeds 6 to 10 at tt gave 50.81, 49.56, 49.51, 51.19 and 49.09 %, so the sigma at tt is about 0.9 % against the 0.28 % that a 2 mV input offset would give. Without mismatch the duty cycle is 50.27 % at tt.

## Cause
Runs with mismatch on one group at a time (tt, seeds 1 to 6) gave sigmas of 0.60 % for the two mirror-load stages, 0.39 % for the input pair, 0.14 % each for the inverters and the resistors, 0.10 % for the output drivers and 0.02 % for the reference and the trim. The first stage gains only 1.9 at 1.6 GHz in a small-signal run at tt (3.2 at DC, 0.87 GHz bandwidth), so the mirror stages' offset of several millivolts is divided by little. The buffer bench feeds each pin from its own cell-sized source at 0.209 V, but in the interpolator bench each output carries two buffer pins (about 76 fF), and the amplitude there falls from 0.232 to 0.147 V, which makes every offset count 1.4 times as much. The input pair's own share, 0.39 %, is about 2.6 mV, because its 0.2 um length adds current mismatch from the kit's length spread to the 1.9 mV of threshold mismatch.

## Fix
The mirror-load stages were replaced by inverters that each take their input through a coupling capacitor and are biased at their own threshold by a feedback resistor. The second inverters and the output driver are coupled the same way, so no dc offset of the pair or of a stage reaches the edges (see the notes on the single coupled stage and on the cross-coupled pair). Because the pair's offset no longer matters, the pair was halved to 7/0.2 um, which brings the input capacitance to 20.6 fF a pin at tt. Fed at 0.147 V, the mismatch deck at code 16 now gives:

| corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| tt | 50.41 | 50.10 | 49.97 | 50.36 | 50.51 |
| ss_hot | 50.55 | 50.49 | 50.07 | 50.37 | 50.72 |
| ff_cold | 50.56 | 50.23 | 50.14 | 50.60 | 50.66 |

## Run
`benches/buffer_mismatch.sp` by hand at tt, ss_hot and ff_cold with the kit's mismatch sections and `.option seed=N` in the model header, and the group runs of `build/buffer/groups.py` on the same deck. The fixed buffer was run the same way with `build/buffer2/final.py`.
