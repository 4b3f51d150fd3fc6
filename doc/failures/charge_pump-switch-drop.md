# Steering switch drop

A transmission gate of 2 um NMOS and 4 um PMOS carrying 300 uA dropped 0.37 V at 0.6 V and 0.44 V at 0.4 V (device check deck `/tmp/pfdcp/dev2.sp` at tt). Both halves run with only about 0.6 V of gate drive in the middle of the vctrl range, so the gate saturates. That drop would push the sources out of saturation at the ends of the 0.3 to 0.9 V range. The steering gates are now 8 um and 16 um, and local two-stage drivers in the pump carry their gate load so that each PFD output sees about 4 fF.
