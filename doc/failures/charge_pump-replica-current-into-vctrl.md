# Replica imbalance flowing into vctrl

The settling run of the loop held a static phase error of -25 ps at tt and -35 to -47 ps at ff, 1.14 V, 125 C, with the feedback early. The pump's idle current into vctrl, 147 nA at 0.3 V in the pump bench, was thought to be leakage.

It is the replica's imbalance. The replica node returns to vctrl through the 10 kOhm rppd, and the amplifier holds vrep one offset away from vctrl, so a current of offset over 10 kOhm flows into vctrl at all times. In the scratch DC deck (`build/charge_pump/dc/dc.sp`) vrep sat 1.44 mV above vctrl at 0.3 V at tt, which is the 147 nA. At ff, 1.14 V, 125 C it sat 11.3 mV above at 0.3 V and 3.4 mV above at 0.6 V, which gives 1.26 uA and 375 nA. With 300 uA and a 10 ns period the loop must cancel 1.26 uA with 42 ps of early feedback, which matches the loop's -35 to -47 ps. At ff_cold the offset reached 13.5 mV at 0.3 V. The same offset is also the replica's own mismatch (0.2 % a mV), which was most of the pump's mismatch at ff_cold.

The resistor is now 20 kOhm and the amplifier's PMOS pair is 4 um by 2 um, which halves the current for a given offset and lowers the offset at 0.3 V. After a 10 mV step of vctrl at 0.6 V at tt, a 40 kOhm resistor left vrep ringing with a period near 20 ns for more than 30 ns, while 20 kOhm settled within about 20 ns after one overshoot (scratch step deck `build/charge_pump/exp/step.sp`). The idle current at 0.6 V is now 62 nA at tt, 53 nA at ss_hot and 121 nA at ff_cold, and 499 nA remains at 0.3 V at ff_cold.

The static-error bench (`benches/static_error.sp`, vctrl 0.6 V) gave -3.9 ps at tt before the change. With the first-cut pump at ff, 1.14 V, 125 C and vctrl 0.3 V it gave -114.6 ps, more than the 42 ps that the idle current alone explains, and the rest of that case was not taken apart. After the change it gives 2.3 ps at tt, 6.0 ps at ss_hot and -7.3 ps at ff_cold, and 5.9 ps at ss_hot when the drift is read ten cycles later.
