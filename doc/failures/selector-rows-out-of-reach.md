# Selector: skew, rise and pin rows not met

The selector's rows ask for at most 2.4 ps of skew, 6 fF a pin and a 40 ps rise into the
sampler's d pin. Every input is an inverter of data devices onto its own node and a transmission
gate from that node to the shared node x, which one inverter buffers to the sampler. No set of
sizes tried meets the skew or the rise row at a corner where it was run, and the cell's pin is
0.1 to 0.4 fF over at tt and ff_cold.

## Cause
x carries the junctions of eight enable gates, the output inverter's gate and about 3 fF of wire,
25 to 35 fF for the sets tried, and the enabled input drives it from a pin of at most 6 fF. The
path's transitions (about 100 ps on x at tt) are two to four times the 45 ps input edge, so the
data devices and the gate are fully on while x is still moving. Their current errors (threshold
over the overdrive, current factor and the 2 nm length draw) then set the delay, not the
threshold over the input slope that the plan's estimate of 0.6 ps assumes. The output inverter
sees x's slow edge and cannot make a 40 ps rise into 25 fF, and a larger inverter loads x further.

## Attempts
Scratch deck `build/selector/quick/qmm.sp` (the bench's stepping and measures on ideal 45 ps edges,
a sampler on the output), mismatch sample 1. Widths are totals in um at 0.13 um; "split" means
four instances a side in the inverter and two in the gate.

| form | data nmos / pmos | gate nmos / pmos | output inverter | corner | skew (ps) | rise (ps) | pin (fF) |
|---|---|---|---|---|---|---|---|
| stacked | 1.4 / 2.2 | 1.4 / 2.2 | 1.5 / 3 | tt | 4.15 | 78.6 | 7.25 |
| gate | 1.4 / 2.2 | 1.0 / 1.5 | 1.5 / 3 | tt | 3.79 | 77.2 | 7.69 |
| gate | 1.4 / 2.2 | 2.0 / 3.0 | 1.5 / 3 | tt | 4.00 | 80.1 | 7.69 |
| gate | 1.4 / 2.2 | 0.6 / 0.9 | 1.5 / 3 | tt | 4.90 | 81.9 | 7.69 |
| gate, split | 1.2 / 1.6 | 1.0 / 1.5 | 2.5 / 5 | tt | 3.22 | 67.3 | 6.18 |
| gate, split | 1.2 / 1.6 | 1.0 / 1.5 | 2 / 4 | tt | 3.20 | 71.7 | 6.18 |
| gate, split | 1.2 / 1.6 | 1.6 / 2.4 | 2.5 / 5 | tt | 3.60 | 67.2 | 6.18 |
| gate, split | 1.2 / 1.4 | 1.0 / 1.5 | 2.5 / 5 | tt | 3.08 | 65.6 | 5.80 |
| gate, split (cell) | 1.0 / 1.8 | 0.8 / 1.2 | 1.5 / 3 | ss_hot | 7.68 | 155 | 5.89 |
| gate, split | 1.6 / 2.4 | 1.2 / 1.8 | 2 / 4 | ss_hot | 4.12 | 99.7 | 8.26 |
| gate, split | 2.0 / 3.2 | 1.6 / 2.4 | 2.5 / 5 | ss_hot | 3.13 | 82.2 | 10.55 |

Even a 10.5 fF pin leaves 3.1 ps of skew and an 82 ps rise at ss_hot. The set at 1.2 / 1.4 um,
the best at tt within 6 fF, loses its output edge at ss_hot (selector-ss-hot-swing.md).

## Bench figures of the cell
`benches/selector_mismatch.sp` by hand on the cell (data 1.0 / 1.8 um, gates 0.8 / 1.2 um,
output inverter 1.5 / 3 um), eight transistor buffers at code 32 fed from ideal sources, one
mismatch sample a run. Runs marked 10 periods started the steps before the buffers had settled
(selector-bench-settling.md).

| corner | sample | settling | skew (ps) | rise (ps) | pin (fF) | delay rise / fall (ps) | repeat (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 10 periods | 4.22 | 79.4 | 6.12 | 181.1 / 210.2 | 0.66 |
| tt | 2 | 10 periods | 3.31 | 81.0 | 6.13 | 184.4 / 211.3 | 0.88 |
| ss_hot | 1 | 10 periods | 8.41 | 127.8 | 5.91 | 235.9 / 286.9 | 7.45 |
| ss_hot | 1 | 30 periods | 9.49 | 128.1 | 5.91 | 233.4 / 287.8 | 0.83 |
| ss_hot | 2 | 30 periods | 6.31 | 133.7 | 5.91 | 236.5 / 288.8 | 1.54 |
| ff_cold | 1 | 10 periods | 2.53 | 58.3 | 6.37 | 129.6 / 146.1 | 0.08 |
| ff_cold | 2 | 30 periods | 2.30 | 59.7 | 6.37 | 132.2 / 147.0 | 0.04 |
