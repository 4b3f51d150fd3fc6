# Sampler: decision settled in the latch's race, not at the threshold

With one inverter making dbar from d, the sampler's timing offset under mismatch was far above
the threshold devices' share. At tt, seed 1, on the buffer of the time, the sampler moved by
-3.57 ps on rising data and +3.28 ps on falling data from the nominal one. Runs with mismatch
switched on in one group of devices at a time (mm_ok=0 on the rest, same seed) gave:

| devices with mismatch | rising (ps) | falling (ps) |
|---|---|---|
| inverter (four 2/0.13 um nmos, four 4/0.13 um pmos) | -0.03 | +0.32 |
| input pair | -0.08 | +0.37 |
| latch nmos (two 1/0.13 um a side) | -3.07 | +5.49 |

The data and its complement reach the latch slowly (d at 85 ps from 20 to 80 %, dbar about 45 ps
behind it), so at the decision the input pair first pulls the old side down and the new side
only later. The outcome is settled while the latch regenerates, and there its own offset
competes with inputs that are still moving.

The first fix adds a second inverter (dd) and feeds the latch dd against dbar, two sharp
complementary edges. The same seed then moved -1.06 ps rising and +1.53 ps falling, with the
latch nmos at -1.40 and +0.56 ps and the pair at -0.53 and +0.07 ps. The latch nmos was then
made four 1/0.13 um devices a side, and its outputs were isolated from the set-reset latch (see
sampler-memory.md).

Later steps, each measured on seed 1 against the nominal sampler with the sweep of the time:

| change | tt rising / falling (ps) | ss_hot rising / falling (ps) |
|---|---|---|
| second inverter, latch nmos four 1 um a side, output latch isolated, precharged nodes equalised, ring clock sensed by one inverter and the latch clocked from a second, first data inverter halved (26.6 fF on d) | -1.57 / +0.28 | -2.29 / +0.91 |
| tail 8 um in four devices, pair three 2 um devices a side | -0.78 / -0.17 | +1.66 / -1.83 |
| the same, with tests that neither set nor reset the output latch left out | -1.53 / -0.24 | +0.54 / -1.58 |

The nominal sampler's own decision at ss_hot moved by about 1 ps between sweeps whose
other-polarity tests differed, so a figure below about 1 ps at ss_hot is not resolved by this
sweep (see sampler-timing-offset.md).
