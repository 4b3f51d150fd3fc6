# Duty loop skipped cycles at ss, 1.14 V, -40 C

## What failed
With the coupled inverter biased from the output's mean, a 8 um square coupling capacitor and the chain tapered 2, 4, 8 and 5 cells, the buffer held 50.4 to 51.4 % duty at tt, ss_hot and ff_cold, but at ss, 1.14 V, -40 C at code 63 the output skipped cycles and read duties between 0 and 100 % from one cycle to the next. A four times longer feedback resistor made it fail at code 0 as well. A version that kept the local bias from y and returned the output's mean through a 0.5 pF low-pass instead oscillated with a 12 ns period between a stuck high and a stuck low output.

## Cause
At that crossing the coupled inverter's output swings only 0.33 to 0.83 V, and the output toggles at all only while y's mean stays within about 10 mV of the next inverter's threshold, so the chain's gain from the loop's node to the output duty is very high. With the coupled inverter's bias held fixed instead of looped, a sweep of its input bias in 1 mV steps found no point at which the output toggled.

## Fix
The coupling capacitor was made 12 um square, which raises the swing at x, and the coupled cells' nmos was widened to 1.25 um. With the output's mean returned directly through a 48 um rhigh, the duty then read 50.16 % at code 0 and 50.18 % at code 63 at ss, 1.14 V, -40 C. A smaller first inverter (one cell) still skipped cycles. A larger chain (4, 6 and 10 cells, for less delay mismatch) failed again at that crossing, so the chain stays at 2, 4 and 8 cells.

## Run
Scratch deck `build/buffer_helper/long.sp` (24 ns, duty every two cycles from `build/buffer_helper/percycle.py`) on `build/buffer_helper/v7c`, `v7d`, `v8a`, `v9a` to `v9c` and `v11`, at ss, 1.14 V, -40 C.
