# A pair that looked out of range was trimmed

The first saturation case of `tb/test_trim_lms.py` put pair 2 at 12 degrees late. This is beyond the 10.4 degrees that its two capacitor codes can take away, so the case expected `pair_saturated[2]` and `failed`. Instead the calibration reported done, with pair 2's codes at 3 and the other pairs' codes near 12.

Positions are referred to the mean of all eight phases, so pair 2 at +12 degrees reads as +9 and every other pair reads as -3. The other pairs step late while pair 2 steps early. That only moves the common mode, and the spacings come out equal. A single pair is out of reach only beyond its own 10.4 degrees plus the 9.1 degrees the other pairs can add.

The case now puts pair 2 at 25 degrees. The other pairs reach both rails first (codes 15 and 15), set their saturation flags and fail the calibration after 15 passes. Both Icarus and Verilator ran it through `python -m noatak.logic --module test_trim_lms`.
