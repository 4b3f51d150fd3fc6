# Sampler: vdd/2 divider reference biased the decision

The first sampler compared d against a vdd/2 reference from two rhigh resistors with MIM decoupling.
A coarse sweep at tt (5 ps steps, scratch copy of benches/sampler.sp) put the decision on a rising data edge at -122 ps and on a falling edge at -30 ps, and clk to q reached about 450 ps for a 0 decision.

The cause is the weak reference side.
With d at a rail and the other gate at 0.6 V, the reference transistor has little overdrive, so a high d discharges its side of the latch much faster than a low d does.
Across the aperture the latch is therefore pulled toward 1, and the rising and falling edges are read about 90 ps apart.

The fix drives the second input from an inverter on d (node dbar), so both gates swing rail to rail and the comparison is symmetric.
The same coarse sweep then gave -27.6 ps rising and -30.1 ps falling.
