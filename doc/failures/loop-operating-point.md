# Loop: no operating point for the whole loop on transistors

With every block on transistors, the loop deck's operating point failed at tt: dynamic gmin,
true gmin and source stepping all failed, and the transient op stopped with "timestep too small"
at the bandgap's pnp. Replacing any one of the PFD, the charge pump or DIV16 with its behavioural
model let it converge. A rest state forced on the PFD and DIV16 nodes with `.ic` did not help.
Starting with `uic` did not hold the bandgap either, because the OSDI devices did not take the
initial node voltages and the bandgap fell out of its state at the first step.

Cause: the PFD's edge flops and the TSPC stages of DIV16 hold dynamic nodes that have no DC path
when their clocks are static, so the Jacobian is singular there and every stepping method failed.

Fix: the loop deck sets `rshunt=1e9`, which gives every node a 1 GOhm path to ground, and seeds
the bandgap's nodes with `.nodeset` values from the bias bench at tt. The operating point then
converges by dynamic gmin stepping in 9 s, and a 2 fF dynamic node droops by under 1% in a
reference period. The settling run's behavioural feedback had the same fault while it sat at
mid-level at the operating point, and now starts low.

At ff_cold the settling run's operating point still failed at the bandgap's pnp (a CI run of the
loop bench at ff_cold), because the seeds were the tt values.

Seeding the bandgap from its own operating point at the corner (a 4 us supply ramp of the bias
block alone, `benches/bias_point.sp`) was not enough either. With the pump's replica resistor
raised to 20 kOhm, the settling run and the check run at ff_cold again failed dynamic gmin, true
gmin and source stepping and then the transient operating point, at the same pnp (loop bench
runs at ff_cold in `build/lead/sub_ff_cold`). The same deck solved at 27 C converges, and a DC
sweep of temperature from 27 C down to -40 C, which starts each point from the last, converges
in 11 s.

Fix: each loop run first solves its own deck by that temperature sweep (`.dc temp 27 T`, ten
steps) and starts the transient from every node voltage of the sweep's last point as a
`.nodeset`. With these seeds the transient operating point of the ff_cold check run converges in
4 s with no stepping.
