# Offset trim cannot meet its step and its range together

## What failed
The trim now steers 0.36/14 um units into the second coupled inverters' inputs. With the unit set so that no step exceeds 0.2 % of duty at any corner, the range about code 16 falls well short of plus or minus 3 %, most of all at ss_hot.

| corner | smallest step | largest step | code 0 less code 16 | code 31 less code 16 |
|---|---|---|---|---|
| tt | 0.083 % | 0.129 % | +1.97 % | -1.65 % |
| ss_hot | 0.020 % | 0.040 % | +0.49 % | -0.42 % |
| ff_cold | 0.148 % | 0.187 % | +2.89 % | -2.53 % |

With 0.36/9 um units the largest step was 0.197 % at tt (range +2.81 and -2.24 %) but 0.288 % at ff_cold, and with 0.36/13 um units it was 0.2016 % at ff_cold. The first-round buffer, whose trim acted on the input pair, stepped 0.120 to 0.191 % over the corners at 0.209 V and reached about plus or minus 1.9 % at tt.

## Cause
Only fifteen steps lie above code 16, so a range of 3 % with no step above 0.2 % needs every step at exactly 0.2 % at every corner. The step now varies by a factor of 4.7 over the corners. A shift at the second inverter's input turns into duty only through that inverter's clipping, which depends on its gain and edge rate (the output rises in 199 ps at ss_hot against 55 ps at ff_cold), while the unit current follows only the reference over its rppd resistor. The step is also largest at code 16 and falls toward both ends, by a factor of 1.6 at tt, because the shifted input leaves the inverter's steepest region. Note that the sweep at ss_hot reads 48.98 % at code 16 from 3.3 ns against 50.28 % from 4 ns, so the coupled stages are still settling there and the ss_hot steps are less certain than the others.

## Fix
Not made. The unit current would have to follow the second inverter's slope, for example a unit mirrored from a replica of that inverter biased at its threshold, and even then the step and the range meet only at exactly 0.2 % a step, so either a sixth bit or a range counted from code 15.5 is needed.

## Run
`benches/buffer.sp` at tt, ss_hot and ff_cold, fed at 0.147 V differential, with each unit length, through `build/buffer2/final.py`.
