# DC sweep after a transient in the bias bench

When the bench ran its DC sweeps (pin voltage, temperature) after the transient in the same control block, the steady instance came out at 144 uA (with npn13G2 diodes) and 207 uA (with pnpMPA diodes) instead of 50 uA. The node voltages were not physical: R1 carried 22 uA into e2 while the diode at e2 sat at 0.14 to 0.38 V. The same sweeps run without a preceding transient gave the correct 50 uA, and switching off the HBT self-heating did not change the result.

The fix is a `reset` before each DC sweep in benches/bias.sp, after which the sweeps match stand-alone runs. The cause was not isolated. The rppd instances print OSDI vmax warnings during these solves, so other benches that run a DC analysis after a transient should check their result the same way.
