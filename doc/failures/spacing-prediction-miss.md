# Model's positions missed the transistors after the first calibration

The spacing bench calibrates on a plant linearised about a set of codes and then runs the
transistors at the codes that the calibration chose. In a run at tt, sample seed 1 (delay-trim
buffer, build/spacing_helper/tt1), the transistors' rising-edge positions missed the model's
by up to 0.89 degree after the first calibration, which had started from the plant linearised
about mid codes:

| round | transistors | model | largest position miss |
|---|---|---|---|
| 1 (plant about mid codes) | 1.54 degree | 1.03 degree | 0.89 degree |
| 2 (plant about round 1's codes) | 1.23 degree | 1.16 degree | 0.54 degree |
| 3 (plant about round 2's codes) | 0.97 degree | 1.16 degree | 0.13 degree |

Two causes showed in the linearising runs. The capacitor step is not constant: moving every
capacitor code by 2 read 0.66 to 0.69 degree a code about mid codes and 0.43 to 0.47 degree a
code about round 1's codes (cells 0 to 3 at 9, 9, 7, 7), where the moves cross the carry
between codes 8 and 7. The two edges that switch on one crossing of op[k] - op[k+4], the
rising edge of phase k and the falling edge of phase k+4, also moved apart by 0.35 degree
about mid codes and by 0.51 degree about round 1's codes for the same two-code move, because
the code changes the crossing's amplitude as well and the two buffers' offsets turn that into
different delays. The plant took one shift for both edges of a crossing, their mean.

The plant now keeps each edge's own shift for each pair's codes, so the rising edges that the
calibration places follow the transistors' rising edges. The rounds repeat the linearisation
about the codes reached, up to three calibrations, and the trimmed figures come from the last
transistor run. The delay step was steady at 0.15 to 0.21 degree a code on both edges in every
linearising run, and a delay code moved within a run settles within five cycles.
