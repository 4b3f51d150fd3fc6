# Ring bench: clk edge time under-resolved at a 100 ps step

With a 100 ps maximum time step, benches/ring.sp reported clk edges of 123 ps (rise) and 115 ps (fall), 10 to 90 %.
A scratch run of the same driver at a 2 ps step showed about 60 ps rise and 80 ps fall, so the long step was rounding the edges.

The bench now runs with a 20 ps maximum step.
With the final driver (an added taper stage) it reads 65 ps and 62 ps, at the cost of about 7 minutes of CPU time at tt.
