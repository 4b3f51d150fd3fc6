# Code sweep read edge times to only 0.1 ps beyond 100 ns

## What failed
The buffer bench's code sweep read steps of 0.1152, 0.1728 and 0.2304 degree at tt and nothing in between, although separate runs gave steps near 0.30 ps (0.17 degree). Every edge time later than 100 ns came out as a whole number of tenths of a picosecond, and earlier ones in hundredths.

## Cause
A `meas ... when` result keeps six significant digits of the absolute time, which is 0.1 ps from 100 ns on. A trim step of 0.2 to 0.4 ps read that way can be off by a third of itself.

## Fix
Each edge is now measured with `trig at=` a known instant of its code's hold and `targ` on the output, so the result is a delay below 2 ns and keeps its resolution. The bench at tt then read steps of 0.171 to 0.200 degree.

## Run
`benches/buffer.sp` at tt, with a scratch copy `build/buffer_helper/bench_diag.sp` that prints every code's edge, and `build/buffer_helper/quick.sp` at codes 31, 32 and 33.
