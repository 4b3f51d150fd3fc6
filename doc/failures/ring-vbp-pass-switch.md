# Ring: pmos pass switch left the vbp line floating

The bias line vbp was first connected to its diode through a pmos switch with its gate at 0 V when enabled.
The line sits near 0.54 V, so that switch has almost no gate drive, and the line (held at 0 V while disabled) charged through subthreshold current for about 400 ns after enable.
The first run of benches/ring.sp at tt read 82.3 MHz in the dither 00 window and a false 12.6 % dither step, and a scratch run showed the period drifting from 11.1 ns to 13.7 ns as vbp settled.

The switch was replaced by an nmos driven by en, which passes 0.54 V with about 0.66 V of gate drive.
The line now settles within about 70 ns of enable, and the dither steps read 1.0, 2.1 and 3.1 %.
