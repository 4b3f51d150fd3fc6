# Calibration: 24 passes cannot cover the 6-bit delay range

The calibration model was run on twelve random plants (`python -m noatak.calibration --seeds 12
--delay-step-deg 0.11 --delay-deg 1.0 3.0 --sampler-sigma-ps 0.4 --offset-deg 1.0`), with the
delay step of the fastest corner and buffer delay errors of 1 to 3 degrees. With the pass limit
of 24 that the offset trim had used, 6 of the 12 runs failed at the limit. With a limit of 40,
all 12 ended done, the longest after 32 fine passes.

The fine step moves each delay code by one a pass. A 6-bit code needs up to 32 moves to go from
its mid code to a rail, and a delay error of 3 degrees at 0.11 degree a code needs 27, before
the rest and the confirming window. A limit of 24 made most of the delay range unreachable in
one calibration.

`PASS_LIMIT` is now 40 in `rtl/trim_lms.sv`, `rtl/noatak_ctrl.sv` and
`noatak/calibration.py`. The case `delay_code_at_rail_holds` in `tb/test_trim_lms.py` takes 33
fine passes to put two codes on their rails.
