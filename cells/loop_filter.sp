* loop filter
.subckt loop_filter vctrl mid vss

* zero resistor, rppd like the pump's reference so Icp*R1 holds over the corner
XR1 vctrl mid vss rppd w=2u l=104u b=0

* integrating capacitor, four 100 um squares
XC1 mid vss cap_cmim w=100u l=100u m=4

* ripple capacitor, C1/C2 about 67
XC2 vctrl vss cap_cmim w=24.5u l=24.5u

* routing to the pump and the varactors
XCW vctrl vss cparasitic c=40f

* routing of mid to the window comparators
XCM mid vss cparasitic c=10f
.ends loop_filter
