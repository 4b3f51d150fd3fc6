# Selector: output short of the rails at ss_hot

## What failed
With 1.2 um of data NMOS, 1.4 um of data PMOS, gates of 1.0 and 1.5 um and the output inverter at
2.5/5 um, the selector bench at ss_hot, sample 1, found no 20 to 80 % rise on the output from the
sixth step on. Within the half period x rose to 0.82 V of 1.14 V, and the output stayed above
0.32 V.

## Cause
x carries the junctions of eight enable gates, the output inverter's gate and its wire, about
35 fF with the 2.5/5 um inverter. It rises through the data PMOS and the enable gate in series,
which at ss, 1.14 V and 125 C cannot charge it within the 312 ps half period.

## Fix
The pin's budget was moved toward the PMOS (1.0 um of NMOS, 1.8 um of PMOS), the enable gates
were cut to 0.8 and 1.2 um, and the output inverter to 1.5/3 um. The output then swings at
ss_hot, with a 20 to 80 % rise of 155 ps on ideal edges. Three other sets also lost the edge at
ss_hot: the output inverter at 1/2 um with gates of 0.8/1.2 or 1.2/1.8 um, and 1.2 um of NMOS
with 1.4 um of PMOS, gates of 0.8/1.2 um and the inverter at 1.5/3 um.

## Run
Scratch deck `build/selector/quick/qmm.sp` (ideal 45 ps edges) and the selector bench, both at
ss_hot, seed 1, in `build/selector/final/ss_hot_seed1` and `build/selector/quick/` (g, h1, h2,
w3 and w4).
