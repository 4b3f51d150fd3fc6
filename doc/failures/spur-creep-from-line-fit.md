# Spur bench: creep read from a line fit

The first spur bench found the lock offset from the drift of mid between the third and sixth cycle, and it took the creep of vctrl out of the six-period window as a least-squares line. At tt it reported a creep of 25.7 uV a cycle at the lock offset it had found (5.75 ps), where the drift should be close to zero, and 32.1 uV a cycle after the lock search was moved to cycles 5 to 10 (lock offset 2.64 ps).

A line fitted through whole periods of a periodic signal is not flat unless each period is symmetric about its centre. The ripple here is a step at every reference edge that decays over the period, so the fit followed that shape and read it as creep. Taking it out then removed part of the first harmonic, about 10 uV at 32 uV a cycle.

The creep is now the difference between the mean of the first and the last period over the time between them. A check deck with a 1 mV sine at 100 MHz, 0.3 mV at 200 MHz and a ramp of 100 uV/us returned 1000 uV, 300 uV and 0.006 uV for the three harmonics (`build/charge_pump/spurcheck/chk.sp`).
