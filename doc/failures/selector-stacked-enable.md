# Selector: stacked enable devices set the skew

## What failed
The first selector had a clocked inverter for each input: the data NMOS and PMOS at the rails,
the enable NMOS and PMOS in series with them next to the shared node x. On ideal 45 ps edges at
tt, mismatch sample 1, the largest input delay from the mean of the eight was 4.15 ps against
2.4 ps. With mismatch on the data devices alone it read 1.84 ps, and on the enable devices alone
3.86 ps.

## Cause
The enable device is the upper device of a two-high stack. Its source rides on the middle node,
so it runs with the least gate drive of the path and sets the current that moves x. Its
threshold, current factor and 2 nm length draw then enter the delay as a current error over the
whole transition of x (about 90 ps rising and 140 ps falling at tt), not as a shift of the input
crossing. The middle node also charges only to a threshold below the rail, so its level follows
the same device.

## Fix
Each input is now an inverter of data devices onto its own node and a transmission gate from that
node to x. Both devices of the gate conduct in parallel and the node swings rail to rail, so no
level depends on a threshold. Every device of the path is split into separate instances (four a
side in the inverter, two a side in the gate), which averages the length draws. On the same
sample and edges, with 1.2 um of data nmos, 1.6 um of data pmos and the output inverter at
2.5/5 um, the gate form read 3.87 ps and the stacked form 4.70 ps; split into instances they read
3.22 and 6.35 ps. The skew row is still not met (selector-rows-out-of-reach.md).

## Run
Scratch deck `build/selector/quick/qmm.sp` (the selector bench's stepping and measures, ideal
75 ps edges at 45-degree spacing, a sampler on the output) at tt, seed 1, with `mm_ok` switched
off per device group to separate the sources.
