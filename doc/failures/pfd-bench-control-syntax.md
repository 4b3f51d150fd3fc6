# PFD bench results lost in the control section

The first full run of `benches/pfd.sp` printed empty figures and left a file named `vh` in the run folder. In the ngspice control language `>` and `<` redirect output and input, so `let flag = pe > vh` wrote to a file. The second run printed empty lock flags because every `reset` starts a new plot and the vectors of the previous plot (vh, vsup) were no longer visible, and `meas ... integ v(up)-v(dn)` was refused because meas takes a vector and not an expression. The bench now uses `gt` and `lt`, keeps constants in `set` variables across resets, and integrates a `let` vector.
