oscillator swing and common mode for the phase path
.options method=trap
.param band=8 vtune=0.6

* supply, bias and control voltage
vsup vdd 0 dc {vdd}
iref vdd ibias dc 50u
vtune vctrl 0 dc {vtune}

* band code, bit b on band<b>
vb0 band0 0 dc {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 dc {vdd*(floor(band/8)-2*floor(band/16))}

* oscillator, its coil and DIV2's input load on each side
xvco outp outn vctrl band0 band1 band2 band3 ibias vdd 0 ct vco
xcoil outp outn ct coil
xloadp outp 0 cap_cmim w=5.77u l=5.77u
xloadn outn 0 cap_cmim w=5.77u l=5.77u
.ic v(outp)=1.01 v(outn)=0.99

.control
echo "progress: tank for 12 ns, figures from 6 ns"
tran 6.25p 12n 0 6.25p
let cm = (v(outp) + v(outn))/2
let vd = v(outp) - v(outn)
meas tran swing pp v(outp) from=6n to=12n > /dev/null
meas tran level avg cm from=6n to=12n > /dev/null
meas tran tper trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=13 > /dev/null
let f = 12/tper/1e9
echo "tank_pp_v = $&swing"
echo "tank_cm_v = $&level"
echo "tank_ghz = $&f"
.endc
.end
