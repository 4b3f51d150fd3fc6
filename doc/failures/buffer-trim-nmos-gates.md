# Nmos gate trim moved the rising edge more than the falling edge

## What failed
The first delay trim loaded two inner nodes of the chain with binary groups of nmos gates (0.3/0.13 um a unit) whose source and drain an nmos switch ties to vss. At tt the rising output edge moved 46.9 ps from code 0 to code 63 and the falling edge 36.6 ps, a duty move of 1.6 %. With the units on the last inner node alone the move was 15.9 and 12.7 ps at tt and 12.2 and 20.3 ps at ss, 1.14 V, -40 C, so even the sign of the error changed between corners.

## Cause
An nmos gate capacitor is large only above its threshold, so it takes more charge on a falling edge that starts at vdd than on a rising edge that starts at vss. Which edge of the output that favours depends on where the next inverter switches and how fast the node moves, so it changes with the corner.

## Fix
Each unit is now an nmos gate switched to vss and a pmos gate of the same size switched to vdd (the pmos switch takes the bit through a small inverter). The pmos gate is large below vdd less its threshold and mirrors the nmos one. At tt the two edges then moved 14.4 and 14.6 ps over the 63 codes, and the final buffer's settled duty changes by at most 0.02 % over all codes at every corner. Both switches sit at their rails whatever the signal does, so they conduct on both edges at ss, 1.14 V, -40 C.

## Run
Scratch benches `build/buffer_helper/quick.sp` at codes 0 and 63 on `build/buffer_helper/v1`, `v1n1`, `v1n2` and `v2`, at tt, ff_cold, ss_hot and ss, 1.14 V, -40 C.
