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

At ff_cold the settling run's operating point still fails at the bandgap's pnp (a CI run of the
loop bench at ff_cold). The seeds are the tt values, which lie further from the -40 C solution.
This stays open with the other corners of the loop in `signoff/pending`.
