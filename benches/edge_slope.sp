divider and buffer slopes at their crossings
.options method=trap

vsup vdd 0 dc {vdd}
vaux vdda 0 dc {vdd}

* interpolator common mode, as in benches/edge_noise.sp
xrcmtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrcmbottom cm 0 0 rhigh w=0.5u l=9u b=0

* DIV2 from a 3.2 GHz tank as in its bench, DIV16 from 1.6 GHz, the buffer from a 1.6 GHz
* sine behind an interpolator cell's capacitor
vtp tp 0 sin(0.9 0.4 3.2g 0 0 0)
vtn tn 0 sin(0.9 0.4 3.2g 0 0 180)
rtp tp ttp 100
rtn tn ttn 100
idiv2d vdda ibdiv2d dc 50u
xdiv2d ttp ttn eip ein eqp eqn ibdiv2d vdd 0 div2
xceip eip 0 cap_cmim w=18.2u l=18.2u
xcein ein 0 cap_cmim w=18.2u l=18.2u
xceqp eqp 0 cap_cmim w=18.2u l=18.2u
xceqn eqn 0 cap_cmim w=18.2u l=18.2u
idiv16d vdda ibdiv16d dc 50u
xdiv16d eip ein 0 efb etap ibdiv16d vdd 0 div16
cefb efb 0 10f
cetap etap 0 10f
vfp fp 0 sin(0.9 0.25 1.6g 0 0 0)
vfn fn 0 sin(0.9 0.25 1.6g 0 0 180)
ifixd vdda ibfixd dc 50u
xfixd fp fn 0 fbfixd tapfixd ibfixd vdd 0 div16
cfbfixd fbfixd 0 10f
ctapfixd tapfixd 0 10f
vsp sp 0 sin(0.9 0.098 1.6g 0 0 0)
vsn sn 0 sin(0.9 0.098 1.6g 0 0 180)
rsp sp csp 200
rsn sn csn 200
xcsp csp np cap_cmim w=8u l=8u
xcsn csn nn cap_cmim w=8u l=8u
xrsp np cm 0 rhigh w=0.5u l=30u b=0
xrsn nn cm 0 rhigh w=0.5u l=30u b=0
xbufd np nn bod 0 0 0 0 0 vdd vdd 0 buffer
xbloadd bod 0 cap_cmim w=5.72u l=5.72u

* start every CML loop out of its balanced state
.ic v(xdiv2d.coreip)=1.1 v(xdiv2d.corein)=0.8 v(xdiv16d.p800)=1.1 v(xdiv16d.n800)=0.9
.ic v(xfixd.p800)=1.1 v(xfixd.n800)=0.9

.control
set noaskquit

* slopes at the crossings, mean of three rising and three falling after 5 ns
tran 5p 9n 0 5p
let sd2 = 0
let sd16 = 0
let sbuf = 0
let dd2 = deriv(v(eip) - v(ein))
let dd16 = deriv(v(xfixd.p800) - v(xfixd.n800))
let dbuf = deriv(v(np) - v(nn))
let vd2 = v(eip) - v(ein)
let vd16 = v(xfixd.p800) - v(xfixd.n800)
let vbuf = v(np) - v(nn)
foreach k 1 2 3
  meas tran tr when vd2=0 rise=$k td=5n > /dev/null
  meas tran tf when vd2=0 fall=$k td=5n > /dev/null
  meas tran sr find dd2 at=$&tr > /dev/null
  meas tran sf find dd2 at=$&tf > /dev/null
  let sd2 = sd2 + (sr - sf)/6
  meas tran tr when vd16=0 rise=$k td=5n > /dev/null
  meas tran tf when vd16=0 fall=$k td=5n > /dev/null
  meas tran sr find dd16 at=$&tr > /dev/null
  meas tran sf find dd16 at=$&tf > /dev/null
  let sd16 = sd16 + (sr - sf)/6
  meas tran tr when vbuf=0 rise=$k td=5n > /dev/null
  meas tran tf when vbuf=0 fall=$k td=5n > /dev/null
  meas tran sr find dbuf at=$&tr > /dev/null
  meas tran sf find dbuf at=$&tf > /dev/null
  let sbuf = sbuf + (sr - sf)/6
end
echo "edge_div2_slope_v_per_s = $&sd2"
echo "edge_div16_slope_v_per_s = $&sd16"
echo "edge_buffer_slope_v_per_s = $&sbuf"
rusage totcputime
.endc
.end
