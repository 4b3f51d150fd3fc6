# Sampler bench: sweep started on the decision

After the bench clock edges were slowed to the ring's (80 ps from 0 to 100 %), the aperture moved later and the falling-edge decision fell on the first tested edge.
That run reported a falling offset of -42.0 ps that was only the sweep's start, and clk to q of 99 ns because q never toggled on the first edges.

The data source was delayed by 33 ps so the sweep runs from -75 ps to -16 ps with the decisions near its middle.
The rerun gave -37.5 ps rising, -44.0 ps falling and 314 ps clk to q.
