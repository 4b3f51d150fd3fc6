# Code sweep read the trim step before the duty loop had settled

## What failed
The buffer bench's code sweep, with every code held 3.75 ns and read on its last three cycles, printed a largest trim step of 0.351 degree at ss_hot and 0.552 degree at ss, 1.14 V, -40 C, against the 0.3-degree limit, and a non-monotonic sweep at the crossing. Both largest steps were the step from code 31 to code 32, and the step after each was far too small. Separate 60 ns runs at fixed codes, read on the last four cycles, put every one of these steps between 0.20 and 0.25 degree.

| corner | step | sweep | separate runs |
|---|---|---|---|
| ss_hot | 0 to 1 | 0.216 | 0.241 |
| ss_hot | 31 to 32 | 0.351 | 0.228 |
| ss_hot | 32 to 33 | 0.107 | 0.226 |
| ss, 1.14 V, -40 C | 0 to 1 | -0.072 | 0.213 |
| ss, 1.14 V, -40 C | 31 to 32 | 0.552 | 0.202 |
| ss, 1.14 V, -40 C | 32 to 33 | -0.160 | 0.199 |

Steps are in degrees of 625 ps. The separate runs also gave the same duty at codes 31, 32 and 33 to within 0.001 %, while the sweep read 50.08 % at code 32 against 50.14 % at its neighbours (ss_hot).

## Cause
The step from code 31 to 32 switches all 63 trim units at once, and the jump from the mid code to code 0 at the start of the sweep switches 32. The switching kicks the output's mean, which the duty loop then removes over several nanoseconds. A run that held code 31 to 40 ns and then changed to 32 showed the rising edge 0.21 ps late at ss_hot and 0.50 ps late at the crossing 1.875 ns after the change, where the sweep began to read. The loop rings at the crossing (0.19 ps early at 3.75 ns) and settles to 0.03 ps within about 7 ns and to 0.01 ps within 10 ns. A step of one unit nets only one unit's delay but the reading of its upper code carries the kick of every unit switched, so the error grows with the carry. The trim itself is fine.

## Fix
The bench now holds each code for a whole number of cycles that grows with the units switched on entry, and it still reads the last three cycles of each hold.

| codes | units switched | hold |
|---|---|---|
| 0 and 32 | 32 and 63 | 15 ns |
| 16 and 48 | 31 | 11.25 ns |
| 8, 24, 40 and 56 | 15 | 7.5 ns |
| every other code | 7 or fewer | 3.75 ns |

The code is a PWL staircase rounded to whole codes, and each code's edge is timed from an instant a whole number of cycles from zero. The transient is 336.25 ns against 284 ns before. Note that a change to the trim's switches or to the duty loop can change the ringing, so the holds should be checked again with a code-change run at the crossing.

## Run
`benches/buffer.sp` before the change through a scratch copy `build/buffer_step_helper/diag.sp` that prints every code's edge, at ss_hot and ss, 1.14 V, -40 C. Fixed-code runs `build/buffer_step_helper/single.sp` (60 ns) at codes 0, 1, 31, 32 and 33, and the code-change run `build/buffer_step_helper/settle.sp` (code 31 to 32 at 40 ns), at both corners. The changed bench at the corners given below.

| corner | largest step | smallest step | monotonic | duty move |
|---|---|---|---|---|
| tt | 0.187 | 0.169 | yes | 0.019 % |
| ss_hot | 0.247 | 0.206 | yes | 0.037 % |
| ff_cold | 0.145 | 0.132 | yes | 0.018 % |
| ss, 1.14 V, -40 C | 0.227 | 0.171 | yes | 0.029 % |

The bench took 354 s of CPU at tt. At ss, 1.14 V, -40 C its low-amplitude repeat still prints no output edge, as it did before the change. A 60 ns run there at 0.069 V source amplitude showed full swing but a mean output of 0.73 V from 57 to 60 ns (64 % of vdd), so the duty at low input is off or still moving at that crossing, and the 2.5 ns read window leaves no room for a late third falling edge. This is not part of the trim reading and was left as it is.
