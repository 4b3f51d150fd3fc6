# Spacing runs read before the buffers had settled

The spacing bench read its phases 14 cycles after the start at tt and ff and 20 cycles at ss.
Long runs of the phase path at mid codes, sample seed 1, showed that the buffers were still
moving there. With the first delay-trim buffer (coupled inverter biased from its own output):

| corner | move of a position from cycle 20 to the end | spacing error at cycle 20 / at the end | time constant |
|---|---|---|---|
| tt (40 cycles) | 0.22 degree | 1.74 / 1.92 degree | about 20 cycles |
| ss_hot (40 cycles) | 0.23 degree | 7.23 / 6.90 degree | about 15 cycles |
| ff_cold (60 cycles) | 0.15 to 0.2 degree, scattered | 2.64 / 2.95 degree | not resolved |

With the buffer that followed (coupled inverter biased from the output's mean through 48 um of
rhigh on a 12 um coupling capacitor), 80-cycle runs gave:

| corner | move of a position from cycle 48 to cycle 79 | duty move | time constant |
|---|---|---|---|
| tt | 0.26 degree | 0.16 % | 20 cycles or more, not a single exponential |
| ss_hot | 0.17 degree | 0.28 % | about 20 cycles, from about 2.4 degrees |

Positions are referred to the mean of all eight. The cause is the bias loop of the buffer's
capacitively coupled inverter, which finds its large-signal bias through the feedback resistor
on the coupling capacitor. At ff_cold single-cycle readings also scatter by 0.1 to 0.2 degree
from one cycle to the next, and at every corner DIV16's first stage moves the edges by 0.04 to
0.06 degree on alternate cycles.

A second attempt changed the trim codes within one run after the first settling, to save the
settling time of the moved runs. A capacitor code changed at cycle 65 moved the positions by up
to 30 degrees for a cycle, and ten cycles later they still drifted by 0.4 to 1.6 degrees a
reading at tt and by up to 7.7 degrees at ss_hot, because the switched units step the
interpolator's outputs and the coupled stage then settles again. Delay codes changed within a
run settled within five cycles (drift under 0.04 degree a reading).

The bench now holds every run's first codes for 64 cycles (40 ns), which leaves about 0.1
degree at ss_hot, and reads four cycles, an even number. Only delay codes change within a run,
read five cycles after they change. A reading whose first two cycles and last two cycles differ
by more than 0.1 degree fails the run. The long runs were made with scripts on the bench's own
functions (build/spacing_helper/settle_*, switch_*). A buffer whose bias loop settles within a
few nanoseconds would cut the bench's CPU by about half.
