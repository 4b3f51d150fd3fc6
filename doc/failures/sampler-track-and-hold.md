# Sampler: track-and-hold front end, offset not reduced

This is the fourth recorded attempt on the sampler_offset row. The StrongARM sampler decides
while the data keeps moving (sampler-timing-offset.md), so a front end was tried that takes the
data at one instant and lets a latch resolve it afterwards. Under mismatch it moves about as much
as the StrongARM and more at ss_hot, so `cells/sampler.sp` was left as it was.

## Design tried

The first data inverter stays as it is (four 1/0.13 um NMOS and four 2/0.13 um PMOS, 26.6 fF
on d). Its output dbar reaches the held node h through a transmission gate, and h is the input
of a holding latch: a forward inverter (h to hbar) and a clocked feedback inverter (hbar to h)
whose enables are off while the gate tracks. When the gate opens the latch resolves from the
held level alone. Two small NOR gates, enabled with the feedback, drive the set and reset nodes
(sd, sr) of the existing set-reset latch, so q keeps its meaning. The ring clock is sensed by the
existing inverter (clkb), and two stages (clkc, ck) follow it. The NMOS gate of the switch
falls through an always-on pass gate from ck (ckn), and the PMOS gate rises through an inverter
from ck (ckp), so the two halves open together. The feedback enables follow ckn and ckp by one
stage.

| group | devices (each its own instance, L = 0.13 um) |
|---|---|
| clock stages clkc and ck | 4 x 1 um NMOS, 4 x 2 um PMOS each |
| ckp inverter | 4 x 0.5 um NMOS, 4 x 2 um PMOS |
| ckn pass gate | 4 x 1 um NMOS, 4 x 0.5 um PMOS, always on |
| transmission gate | 4 x 1 um NMOS, 4 x 1.5 um PMOS |
| forward and feedback inverters | 4 x 0.5 um NMOS, 4 x 1 um PMOS each |
| feedback enables | 2 um NMOS, 2 x 2 um PMOS |
| output NOR gates | PMOS 2 um, NMOS 0.5 um (set-reset latch); PMOS 1 um, NMOS 0.5 um (readout) |

## Results

The figures come from the committed measurement (`python -m noatak.sampler` at 5d9a248, run from
a worktree because the working copy's bench changed during the work). The netlist was the buffer
and the trial cell, given through `SIGNOFF_NETLIST`. Offsets are the sample's decision less the
nominal sampler's, rising / falling, in ps, seeds 1 to 5. Runs are in
`build/samplercell/v8_<corner>_<seed>`.

| corner | nominal rising / falling | offsets, seeds 1 to 5 | largest | today's largest (CI) |
|---|---|---|---|---|
| tt | -29.33 / -47.47 | -0.80/-0.93, +1.53/+0.96, +2.21/+1.59, -0.55/-1.29, -1.02/-0.72 | 2.21 | 1.46 |
| ss_hot | -31.45 / -58.38 | -1.47/-1.38, +1.39/+0.57, +2.79/+1.96, -0.79/-1.40, -1.75/-0.54 | 2.79 | 1.92 |
| ff_cold | -26.68 / -40.94 | -0.62/-0.42, +1.34/+0.78, +1.54/+1.04, -0.53/-0.98, -0.79/-0.36 | 1.54 | 1.38 |

Ten of the fifteen samples exceed 1.2 ps, against six in today's CI run. The sigma of the five
samples is 1.49 / 1.27 ps at tt, 1.97 / 1.43 ps at ss_hot and 1.15 / 0.86 ps at ff_cold (rising /
falling), against 1.03 / 0.65, 1.43 / 0.74 and 0.82 / 0.61 ps for today's sampler
(sampler-timing-offset.md). The rising and falling offsets of a sample still move together.
Each sample took 180 to 590 s of ngspice CPU, most of it on the nominal sampler, which every
sample measures again.

The sampler bench (`benches/sampler.sp`, nominal) gave:

| figure | tt | ss_hot | ff_cold | today at tt |
|---|---|---|---|---|
| data pin | 26.76 fF | 25.81 fF | 27.80 fF | 26.6 fF |
| clock pin | 26.89 fF | 26.13 fF | 27.78 fF | 26.9 fF |
| power at 1.6 GHz data | 159 uW | 141 uW | 177 uW | 148 uW |
| clock to q, rising / falling q | 386 / 484 ps | 544 / 689 ps | 278 / 348 ps | 327 / 466 ps |
| resolves, holds | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| data edge at d, 20 to 80 % | 29.96 ps | 42.38 ps | 21.92 ps | 29.7 ps |

Runs are in `build/samplercell/v8_bench_<corner>`, about 40 s of CPU each. The bench reads the
data pin while the clock is high, when the switch is open. The pin with the switch tracking was
not measured; there dbar also drives the switch and h, which the pin sees only through the
inverter.

## Steps on the way

Each step was run on seed 1. The first, third and fourth used the working copy's measurement
as it stood at the time, the second a scratch deck only, and the rest the committed measurement.

| step | result |
|---|---|
| StrongARM on held copies of dd and dbar | never fired, because charge injection and kickback left the held nodes at 0.29 and -0.20 V, below the input pair's threshold |
| cross-coupled inverters on held dd and dbar | dd and dbar crossed at 0.17 V with about 18 mV/ps between them, so the step was dropped without a sweep |
| holding latch on dbar, enables one and two stages after the hold | tt +0.20 / +0.12 ps (working-copy measurement), and at ss_hot the set-reset latch took about 250 ps, so tests near the decision did not resolve before the read |
| feedback enabled at the hold itself | tt -0.14 / +0.75 ps, ss_hot unresolved near the decision |
| enables one stage after the hold, faster set-reset latch, three clock stages | tt +0.12 / +0.11 ps; at ss_hot the falling decision lies above 0 ps, outside the coarse sweep (0 to -104 ps), so the bench cannot measure it |
| two more inverters (1/2 um and 2/4 um, two instances each) | decisions near -70 to -90 ps; at ss_hot the sample moved more than 2 ps on both edges |
| one more stage, single instances of 2 to 8 um | tt +0.88 / +1.02 ps, ss_hot +1.28 / +2.01 ps |
| the same with four instances of every device (the design above) | table above |

With mismatch on one group of sampler devices at a time (mm_ok=0 on the rest, tt, seed 2, full
sample +1.53 / +0.96 ps), the clock path (the pin's inverter, clkc, ck, ckn, ckp and the
enables) moved the decision +0.25 / +0.39 ps, the data inverter and switch -0.70 / -0.63 ps, and
the holding latch with the output gates -0.22 / -0.12 ps. These do not add up to the full
sample. The kit's agauss may draw differently once mm_ok is 0 on some devices, so each is one
draw of that group alone rather than a share of the full sample. Runs are in
`build/samplercell/v8clock_tt_2`, `v8data_tt_2` and `v8latch_tt_2`.

## What is left

A held decision does not by itself remove the spread. The hold instant follows four clock
stages of about 20 to 40 ps each, and at tt the held node lagged dbar by 15 to 20 ps in the
waveforms of the earlier steps. A mismatch of about 1 % in any of those delays (an estimate, not
measured) moves the decision by a few tenths of a ps, and the data inverter with the switch gave
the largest single-group move. The three-stage version, with the shortest clock path, gave
+0.12 / +0.11 ps on its one tt sample but could not be measured at ss_hot. The next attempt needs
a clock path of fewer and larger stages and a switch whose lag is a few ps. It also needs a
coarse sweep in `noatak/sampler.py` that reaches above 0 ps, so that a sampler deciding near the
data crossing can be measured.
