# Floating trim units made the code sweep depend on its history

## What failed
In the first version of the gate-capacitor trim an off unit's channel floated (its nmos or pmos switch open). The buffer bench, which steps the code through all 64 values in one transient, read a 0.70 ps step from code 31 to code 32 at tt (0.40 degree against the 0.3-degree limit), while separate runs started at rest at codes 31, 32 and 33 gave steps of 0.37 and 0.30 ps. Every other step of the sweep read 0.26 to 0.31 ps.

## Cause
A floating channel keeps the charge it had when its switch opened, so an off unit's capacitance depends on whether and how long it was on before. At the 31 to 32 step five bits turn off at once, and their units keep part of their on-state load. In silicon the state would drift with leakage, so the trim would show the same hysteresis.

## Fix
A small device per unit now holds an off channel at the far rail (the nmos gate's channel at vdd, the pmos gate's at vss), where the gate never inverts. The off units' capacitance then rose, so the unit became a 0.26/0.3 um gate, whose area gives more on-state capacitance for its overlap and junction load than the earlier 0.62/0.13 um. The sweep then read steps of 0.17 to 0.23 degree at tt.

## Run
`benches/buffer.sp` (the code sweep, with the shift of every code printed by a scratch copy `build/buffer_helper/bench_diag.sp`) and `build/buffer_helper/quick.sp` at codes 31, 32 and 33, at tt.
