# Loop: forcing both sides of the tank left the bandgap without an operating point

The first transistor loop deck started the oscillator with `.ic v(xpll.outp)=1.01 v(xpll.outn)=0.99`,
as the oscillator bench does. In the loop, where the bandgap feeds the oscillator's tail, the
operating point failed through gmin and source stepping, and the transient stopped at its first
point with "trouble with xpll.xbias.xq1" (a 20 ns probe run at tt).

Cause: the coil is nearly a short at DC, so holding its two ends 20 mV apart drives tens of
milliamperes through it, and the solver found no consistent state for the bandgap's loop with that
current flowing in the tail. The oscillator bench has an ideal reference current, so it never met
this.

Fix: the loop deck kicks one side only (`v(xpll.outp)=1.005`), which converges and still starts the
oscillator within the pre-run.
