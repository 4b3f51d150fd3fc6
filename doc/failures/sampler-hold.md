# Sampler: latch lost its decision while the data moved on

The first-cut StrongARM lost the state it had started to take once the data kept moving during
the clock's high phase. On a falling data edge at tt (scratch sweep deck, clock 62 ps before the
data crossing), outd fell to 0.49 V and then stalled, while outr sagged to 0.77 V, 200 ps after
the clock edge. Neither output reached the set-reset latch's threshold, so q kept its previous
level, and a fine sweep read the same level on every test whatever the offset.

The input pair is the only path to ground for each side. When d falls after the decision has
started, the transistor under the side that is going low turns off and that side stops, while
dbar rising starts to pull the other side down. In the monitor the clock stays high for about
5.5 ns while the phase toggles every 312 ps, so the latch must hold through many such reversals.

The fix is a weak switch (XMHOLD, 0.5/0.13 um) from xd to xr while the clock is high, so the side
that went low keeps a path through whichever input is on. benches/sampler.sp checks that q holds
from 1 ns after each clock edge to the next one (sampler_holds).
