# Sampler: timing offset under mismatch above the limit

The sampler's decision instant still moves by more than the specification's 1.2 ps under
mismatch, and its spread is about twice the 0.4 ps sigma of the plan. The figures below come
from `signoff sim signoff/noatak.toml sampler_mismatch --samples 5` on the schematic with the
final cells/sampler.sp. Offsets are the sample's decision less the nominal sampler's at the same
corner, clock less data at the d pin's vdd/2 crossing, samples 1 to 5 in order.

| corner | nominal rising / falling (ps) | rising offsets (ps) | falling offsets (ps) | sigma rising / falling (ps) |
|---|---|---|---|---|
| tt | -72.52 / -54.94 | -1.46, +1.33, +0.20, +0.54, -0.17 | -0.53, +1.11, +0.42, +0.77, -0.06 | 1.03 / 0.65 |
| ss_hot | -94.80 / -69.15 | -1.92, +1.36, +1.55, +0.46, -0.49 | -0.75, +1.15, +0.23, +0.91, +0.18 | 1.43 / 0.74 |
| ff_cold | -57.94 / -45.76 | -0.77, +0.82, +1.38, +0.30, -0.03 | -0.38, +1.24, +0.11, +0.24, -0.01 | 0.82 / 0.61 |

Seven of the fifteen samples exceed 1.2 ps (two at tt, three at ss_hot, two at ff_cold counting
ff_cold sample 2's falling +1.24 ps). The data edge at the d pin is 29.7 ps (tt), 42.1 ps
(ss_hot) and 21.7 ps (ff_cold) from 20 to 80 %.

The rising and falling offsets of a sample mostly move together, as a delay would, rather than
apart, as a threshold would. The threshold devices are no longer the cause. Runs with mismatch
on one group of devices at a time (seed 1, tt, an earlier sizing of the same topology, 0.5 ps
steps) moved the rising decision by -0.18 ps for the first data inverter and 0.00 for the second,
but by +0.84 ps for the latch devices, +0.83 ps for the tail, hold switch, precharge and
equalising devices, and +0.33 ps for the output inverters and set-reset latch. The latch
regenerates slowly at the decision. Its outputs stay near 0.57 V for about 200 ps, and its
resolution time rises from 190 to 280 ps over the last 2 ps of offset at tt. Because the data
keeps moving during that time, every device that takes part in the race moves the decision.

Three sizings were tried, each measured on seed 1 (see sampler-slow-complement.md for the
figures): a second data inverter with a stronger latch and an isolated output latch; the ring
clock sensed by one inverter with the latch clocked from a second and the first data inverter
halved; and a stronger tail and input pair with 1 um precharge and equalising devices.

The sweep itself resolves a decision to about 0.25 ps at tt. At ss_hot the nominal sampler's
decision moved by about 1 ps between sweeps whose other-polarity tests differed, so the
sampler still carries some memory of the last decision there, and ss_hot figures below about
1 ps are not resolved.

A remedy needs a latch that decides within a few tens of ps of the clock and then ignores its
inputs, for example a preamplifier ahead of the latch or inputs disconnected once the latch
starts to regenerate. It was not tried.
