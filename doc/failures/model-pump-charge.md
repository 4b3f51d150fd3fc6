# Loop model: the pump delivers less charge in the loop than its bench table

## What failed
Against the settling run of the loop bench (3 us, started from the preset with about 1.1 ns of
error, reference step at 1 us), the loop model missed by more than the specification's 20% of the
run's peak error. Loop bench runs by hand (`build/lead/sub_*`):

| corner | phase step | frequency step |
|---|---|---|
| tt | 20.9 % | 25.6 % |
| ss_hot | 25.0 % | 39.5 % |
| ff_cold | 20.9 % | 5.2 % |

The model's error fell faster than the run's after the start, and its frequency-step peak was
lower (207 against 252 ps at tt), as in a loop with more gain.

## Cause
The charge the transistor pump puts on the filter for each second of phase error, taken from the
run's own C1 and C2 voltages over windows of 0.4 to 1 us, is 214 to 271 uA at tt and 174 to 196 uA
at ss_hot, where the pump bench's DC table gives about 250 uA for code 1. Two parts were found:

- The pump bench feeds the pump an ideal 50 uA, while the bias block gives 44.4 uA at ss_hot and
  56.6 uA at ff_cold (`benches/bias_point.sp`).
- Short pulses deliver less than the DC current times their width. The static-error bench's drift
  of the filter's integrating node against offset (4.72 uV a cycle per ps at tt, 4.07 at ss_hot,
  5.10 at ff_cold, with C1 + C2 of 61.0, 67.2 and 54.9 pF) gives 288, 273 and 280 uA for code 2,
  against 307, 300 and 315 uA in the DC table: 94, 91 and 89 %.

## Fixes
1. The model scales every pump current by the bias block's output at the corner over the bench's
   50 uA (`bias_i_cp_ua`, printed by the bias bench and by the loop's bias point run). On the same
   runs this moved ss_hot to 21.8 and 31.6 %.
2. The settling run's phase model now takes the model's own monotone cubic through the measured
   points on a 10 mV grid, where it had straight lines between points 0.1 V apart. On the same
   runs this alone moved tt to 20.0 and 21.6 %.

Both were in the CI run at f2501e2: 20.06 / 21.64 % (tt), 20.12 / 27.95 % (ss_hot) and
22.79 / 15.24 % (ff_cold), phase step / frequency step.

3. The static-error bench prints its slope (`static_slope_uv_per_ps`), the loop bench runs it with
   the other benches the model takes, and the model scales every pump current by the slope times
   C1 + C2 over the DC table's code 2 current at 0.6 V (0.94, 0.91 and 0.89 at tt, ss_hot and
   ff_cold). Loop bench, schematic, the settling run with the model from its start (by hand,
   and the same figures in CI at 39e9b62):

   | corner | phase step | frequency step |
   |---|---|---|
   | tt | 18.46 % | 16.73 % |
   | ss_hot | 17.65 % | 21.59 % |
   | ff_cold | 21.09 % | 5.98 % |

## Still unmet after three attempts
Two of six figures stay above 20 %, and the rows stay on the pending list with these figures:

- ss_hot, frequency step: after the step the run's error rises 203 ps above its value at the step,
  the model's 170 ps. The loop settles at vctrl 0.76 V there, which leaves the pump's UP source
  0.38 V, the least of the three corners; the efficiency is taken at 0.6 V only, and whether it
  falls at 0.76 V was not measured.
- ff_cold, phase step: the largest gap is in the first 200 ns, while the error is near 1 ns and
  vctrl swings from the preset 0.588 V to 0.72 V and back (run 287 ps, model 123 ps at 0.125 us).
  A constant efficiency cannot be right both for pulses of 1 ns, which deliver close to the DC
  current, and for the pulses near lock that the slope is taken from.

A fourth attempt would take the charge of one pulse against its width at two or three control
voltages, UP and DN apart, from a short pump bench, and let the model take charge per pulse in
place of a current times a width.
