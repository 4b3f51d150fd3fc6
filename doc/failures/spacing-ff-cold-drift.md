# Spacing bench stops on its drift check at ff_cold

## What failed
At ff_cold the phase path's positions keep moving by more than the bench's 0.1 degree drift limit
on some samples. In `signoff sim signoff/noatak.toml spacing --corner ff_cold --samples 5` at
7fb2065 (64 cycles held, four read) sample 3 stopped at its run about mid codes with the delay
codes moved (0.110 degree) and sample 4 at the run about mid codes itself (0.147 degree); samples
1, 2 and 5 finished. The same samples finished at 9708f87, whose runs started from their own
operating points without the guessed nodes, so the state the runs start from decides whether a
sample reads settled.

At ff_cold single cycles scatter by 0.1 to 0.2 degree (spacing-coupled-stage-settling.md), so the
bench was tried with ff runs held 80 cycles and read over eight. By hand, sample 4 then read 0.049
and 0.072 degree about mid codes, but sample 3's run with every capacitor code at 6 read 0.125
degree, against 0.040 with the shorter hold and reading, and in CI at 2ec55f3 samples 2 to 5 all
stopped on the check (0.10 to 0.12 degree), against two of five with 64 and four. That run was read then
as a slow swing of the buffers' duty loops, and the bench went back to 64 cycles and four read at
every corner.

## Cause
The edges of single cycles showed the cause to be the time step. At ff_cold the buffers' output
edges take about 21 ps from 20 to 80 %, fewer than two of the bench's 12.5 ps steps (50 a phase
cycle). Sample 3's run with every capacitor code at 6 was run again from the same deck at 8.33,
6.25 and 3.125 ps. At 12.5 ps single edges jumped by 0.10 to 0.14 degree from one cycle to the
next and then held, as the solver's step grid slid against the edges. At 8.33 ps and below every
edge moved smoothly, under 0.01 degree a cycle (the duty loops still settling, and DIV16's
alternate-cycle load). Read as that run was read, eight cycles, the drift came to 0.025 degree at
8.33 and 6.25 ps and 0.024 at 3.125 ps, against the 0.125 that stopped it at 12.5 ps. The
positions at 8.33 ps lie within 0.04 degree of those at 3.125 ps, and at 12.5 ps within 0.07
degree. A tighter truncation tolerance (trtol 1) or reltol of 1e-4 at 12.5 ps cost more CPU than
6.25 ps and was stopped.

## Fix
The ff runs take 75 steps a phase cycle (8.33 ps), and tt and ss, whose edges are 30 and 45 ps,
keep 50. The hold stays 64 cycles and the reading four at every corner, and the drift limit stays
0.1 degree. The run above took 180 s of CPU at 12.5 ps, 254 s at 8.33 ps (beside a CI run) and
301 s at 6.25 ps. At 6.25 ps the five ff_cold samples all finished in CI at 13bd794 (trimmed 0.67
to 1.24 degree, drift at most 0.04 degree), but the ff samples' extra CPU took that run to 61.5
minutes, over the 60-minute aim.

## Run
`build/lead/sp_ff3b/mid_capacitors/mid_capacitors.sp` run by hand with `tstep` at 8.33, 6.25
and 3.125 ps and with the two tolerances; single-cycle edges from its `phases.raw`.
