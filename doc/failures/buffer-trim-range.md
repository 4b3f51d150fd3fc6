# Offset trim cannot meet its step and its range together

## What failed
With the trim unit set so that no step exceeds 0.2 % of duty at any corner, the range about code 16 is +1.97 and -1.85 % at tt, +2.87 and -2.74 % at ss_hot and +1.96 and -1.84 % at ff_cold, short of plus or minus 3 %.

| corner | smallest step | largest step | code 0 less code 16 | code 31 less code 16 |
|---|---|---|---|---|
| tt | 0.120 % | 0.132 % | +1.97 % | -1.85 % |
| ss_hot | 0.174 % | 0.191 % | +2.87 % | -2.74 % |
| ff_cold | 0.116 % | 0.136 % | +1.96 % | -1.84 % |

## Cause
Only fifteen steps lie above code 16, so a range of 3 % with no step above 0.2 % needs every step at exactly 0.2 %. The step also varies by a factor of 1.45 over the corners, because the trim current is referred to the input through the pair's transconductance, which falls at ss_hot while the trim current does not.

The bench feeds 0.209 V at tt. At the 0.147 V that the interpolator bench delivers to eight buffers, the same circuit steps 0.211 to 0.220 % at tt (range +3.42 and -3.23 %) and 0.42 to 0.53 % at ss_hot (fed 0.154 V), so the step limit then fails too.

## Fix
Not made yet. The unit current would have to follow the pair's transconductance (for example from a constant-gm reference), and even then the two requirements meet only at exactly 0.2 % a step, so one of them has to change (a sixth bit, or a range counted from code 15.5).

## Run
`benches/buffer.sp` at tt, ss_hot and ff_cold.
