# Sampler: the last decision moved the next one

A sampler's decision depended on the level that the test before it had left on q. Two causes
were found, one after the other, with scratch sweeps of 1 ps steps at tt in which the other
polarity's tests were all placed on one side of their own decision.

With the set-reset latch's NAND gates on the latch outputs, the nominal sampler's rising
decision read -0.5 ps when q had been left low and -7.8 ps when it had been left high. A coarse
and a fine sweep of one run disagreed by the same amount, because their tests alternate
differently. Near the decision the latch outputs resolve slowly, and a NAND input's gate charge
depends on whether the NAND's output is high or low, so the load on outd and outr followed q.
The fix puts a small inverter (0.5/1 um) on each latch output and builds the set-reset latch
from NOR gates behind them. Both inverters are in the same state at every clock edge, because
both latch outputs are precharged high, and the rising reads became identical in both cases.

On the seed 1 sample the falling decision still read +1.8 ps after a high q and -0.1 ps after a
low one. With the sweep's 480 ps low phase, the side that had last gone low was precharged about
50 mV short of the other (outd 1.177 V, outr 1.231 V, 100 ps before the clock edge). The fix adds
a 0.5 um PMOS between outd and outr and another between xd and xr, both on while the clock is low.
The nodes then matched within 2 mV before each edge, and the two cases agreed within the 1 ps
step of that check. In the monitor the clock stays low for about 5.5 ns, where precharge alone
would have completed.
