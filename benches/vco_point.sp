oscillator frequency at one band and control voltage
.options method=trap

* supply and bias reference
vsup vdd 0 dc {vdd}
iref vdd ibias dc 50u

* control voltage and band code from the run's parameters
vtune vctrl 0 dc {vtune}
vb0 band0 0 dc {b0}
vb1 band1 0 dc {b1}
vb2 band2 0 dc {b2}
vb3 band3 0 dc {b3}

* oscillator, coil and the divider as its load
xvco outp outn vctrl band0 band1 band2 band3 ibias vdd 0 ct vco
xcoil outp outn ct coil
idiv vdd ibdiv dc 50u
xdiv outp outn ip in qp qn ibdiv vdd 0 div2
xlip ip 0 cap_cmim w=18u l=18u
xlin in 0 cap_cmim w=18u l=18u
xlqp qp 0 cap_cmim w=18u l=18u
xlqn qn 0 cap_cmim w=18u l=18u

* start with a 20 mV imbalance
.ic v(outp)=1.01 v(outn)=0.99

.control
tran 6.25p 12n 0 6.25p
let vd = v(outp) - v(outn)
meas tran tper trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=17 > /dev/null
let f = 16/tper/1e9
echo "vco_point_ghz = $&f"
.endc
.end
