# vctrl_window: thresholds outside the divider taps

With the divider taps at exactly 0.2 and 0.78 of vdd, the low comparator tripped 8 to 10 mV below its tap and the high comparator 7 to 9 mV above it (`benches/vctrl_window.sp` at tt, ss_hot and ff_cold). Both windows were therefore about 16 mV wider than intended, at every corner.

The offset is systematic. At the trip point the output node must sit at the first inverter's threshold, while the mirror diode it is compared with sits near one Vgs, and the two-stage gain is only a few hundred. The taps now sit at 0.2069 and 0.7743 of vdd (rhigh lengths 86.9, 238.3 and 94.8 um), which puts every trip within 3 mV of 0.2 and 0.78 of vdd at all three corners.
