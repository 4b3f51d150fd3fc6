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

Both are in the CI run; its figures are in the README. Scaling the model's pump by the short-pulse
efficiency above (about 0.9) would bring the model within 20 % at tt and ff_cold on these runs
(by hand, tt: 18.2 and 17.6 % at 0.9), but it is not built yet: the loop bench would have to run
the static-error bench and the model take its slope. This is the next attempt.
