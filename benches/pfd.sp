pfd bench, 100 MHz ref and fb at offsets
* toff is how far fb lags ref (negative when fb leads), and dk moves fb's edge k alone
.param toff=0
.param d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0 d13=0 d14=0 d15=0 d16=0
.options method=trap

* supplies, the pfd on its own source for power
vdd vdd 0 {vdd}
vpfd vddp 0 {vdd}

* 100 MHz clocks, 50 ps edges, through 100 Ohm
vref refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vfb fbs 0 pwl(0 0 {5n+toff} 0 {5n+toff+50p} {vdd} {5n+toff+5n} {vdd} {5n+toff+5.05n} 0
+ {15n+toff} 0 {15n+toff+50p} {vdd} {15n+toff+5n} {vdd} {15n+toff+5.05n} 0
+ {25n+toff} 0 {25n+toff+50p} {vdd} {25n+toff+5n} {vdd} {25n+toff+5.05n} 0
+ {35n+toff+d3} 0 {35n+toff+d3+50p} {vdd} {35n+toff+d3+5n} {vdd} {35n+toff+d3+5.05n} 0
+ {45n+toff+d4} 0 {45n+toff+d4+50p} {vdd} {45n+toff+d4+5n} {vdd} {45n+toff+d4+5.05n} 0
+ {55n+toff+d5} 0 {55n+toff+d5+50p} {vdd} {55n+toff+d5+5n} {vdd} {55n+toff+d5+5.05n} 0
+ {65n+toff+d6} 0 {65n+toff+d6+50p} {vdd} {65n+toff+d6+5n} {vdd} {65n+toff+d6+5.05n} 0
+ {75n+toff+d7} 0 {75n+toff+d7+50p} {vdd} {75n+toff+d7+5n} {vdd} {75n+toff+d7+5.05n} 0
+ {85n+toff+d8} 0 {85n+toff+d8+50p} {vdd} {85n+toff+d8+5n} {vdd} {85n+toff+d8+5.05n} 0
+ {95n+toff+d9} 0 {95n+toff+d9+50p} {vdd} {95n+toff+d9+5n} {vdd} {95n+toff+d9+5.05n} 0
+ {105n+toff+d10} 0 {105n+toff+d10+50p} {vdd} {105n+toff+d10+5n} {vdd} {105n+toff+d10+5.05n} 0
+ {115n+toff+d11} 0 {115n+toff+d11+50p} {vdd} {115n+toff+d11+5n} {vdd} {115n+toff+d11+5.05n} 0
+ {125n+toff+d12} 0 {125n+toff+d12+50p} {vdd} {125n+toff+d12+5n} {vdd} {125n+toff+d12+5.05n} 0
+ {135n+toff+d13} 0 {135n+toff+d13+50p} {vdd} {135n+toff+d13+5n} {vdd} {135n+toff+d13+5.05n} 0
+ {145n+toff+d14} 0 {145n+toff+d14+50p} {vdd} {145n+toff+d14+5n} {vdd} {145n+toff+d14+5.05n} 0
+ {155n+toff+d15} 0 {155n+toff+d15+50p} {vdd} {155n+toff+d15+5n} {vdd} {155n+toff+d15+5.05n} 0
+ {165n+toff+d16} 0 {165n+toff+d16+50p} {vdd} {165n+toff+d16+5n} {vdd} {165n+toff+d16+5.05n} 0)
rref refs ref 100
rfb fbs fb 100

xdut ref fb up upb dn dnb phase_err vddp 0 pfd

* pump switch gates and the lock detector input
xcup up 0 cap_cmim w=2u l=2u
xcupb upb 0 cap_cmim w=2u l=2u
xcdn dn 0 cap_cmim w=2u l=2u
xcdnb dnb 0 cap_cmim w=2u l=2u
xcerr phase_err 0 cap_cmim w=4u l=4u

.control
set noaskquit

* Every offset is one cycle of a single run. Edges 0 to 2 are aligned, so the reset pulse,
* power and phase_err are read on edge 2 as in a run of their own; each later edge k has its
* own offset, and its net width is read over 10k to 10k + 10 ns, centred on its edges.
alterparam toff=0
alterparam d3=100e-12
alterparam d4=-100e-12
alterparam d5=50e-12
alterparam d6=-50e-12
alterparam d7=20e-12
alterparam d8=-20e-12
alterparam d9=10e-12
alterparam d10=-10e-12
alterparam d11=5e-12
alterparam d12=-5e-12
alterparam d13=2e-12
alterparam d14=-2e-12
alterparam d15=1e-12
alterparam d16=-1e-12
reset
tran 5p 171n

* reset pulse and power at zero offset
meas tran vs find v(vdd) at=1n > /dev/null
let vh = vs/2
set vsup = "$&vs"
set vhalf = "$&vh"
meas tran upr when v(up)=vh rise=1 td=24n > /dev/null
meas tran upf when v(up)=vh fall=1 td=24n > /dev/null
meas tran dnr when v(dn)=vh rise=1 td=24n > /dev/null
meas tran dnf when v(dn)=vh fall=1 td=24n > /dev/null
let first_fall = upf
if dnf lt upf
  let first_fall = dnf
end
let last_rise = upr
if dnr gt upr
  let last_rise = dnr
end
let ovr = 1e12*(first_fall - last_rise)
meas tran ipfd avg i(vpfd) from=25n to=35n > /dev/null
let pwr = -1e6*ipfd*vs
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt vh
echo "pfd_reset_pulse_ps = $&ovr"
echo "pfd_power_uw = $&pwr"
echo "pfd_phase_err_at_0 = $&flag"

* net up minus dn width at plus and minus 100 ps, edges 3 and 4
let ud = v(up) - v(dn)
meas tran area integ ud from=30n to=40n > /dev/null
let net = 1e12*area/$vsup
echo "pfd_up_width_ps_at_100ps = $&net"
meas tran area integ ud from=40n to=50n > /dev/null
let net = 1e12*area/$vsup
echo "pfd_up_width_ps_at_minus_100ps = $&net"

* dead zone, the smallest offset from which the net width tracks within 10 percent, 0 if it tracks down to 1 ps, 100 if it fails at 50 ps
set deadzone = 100
set tracking = 1
let edge = 5
foreach off 50e-12 20e-12 10e-12 5e-12 2e-12 1e-12
  let from = 10n*edge
  let to = from + 10n
  meas tran area integ ud from=$&from to=$&to > /dev/null
  let netp = 1e12*area/$vsup
  let from = to
  let to = from + 10n
  meas tran area integ ud from=$&from to=$&to > /dev/null
  let netn = 1e12*area/$vsup
  let edge = edge + 2
  if $tracking eq 1
    let offps = 1e12*$off
    echo "offset $&offps ps gives $&netp ps late and $&netn ps early"
    let err = abs(netp - offps)
    if abs(netn + offps) gt err
      let err = abs(netn + offps)
    end
    if err gt 0.1*offps
      set tracking = 0
    else
      set deadzone = "$&offps"
    end
  end
end
if $tracking eq 1
  set deadzone = 0
end
echo "pfd_deadzone_ps = $deadzone"

* lock window, phase_err read at the ref edge where the lock detector samples it
alterparam d3=0
alterparam d4=0
alterparam toff=3e-9
reset
tran 20p 36n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_late_3ns = $&flag"
alterparam toff=-3e-9
reset
tran 20p 36n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_early_3ns = $&flag"
alterparam toff=0.5e-9
reset
tran 20p 36n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_late_0p5ns = $&flag"
alterparam toff=1.5e-9
reset
tran 20p 36n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_late_1p5ns = $&flag"
alterparam toff=-0.5e-9
reset
tran 20p 36n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_early_0p5ns = $&flag"
alterparam toff=-1.5e-9
reset
tran 20p 36n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_early_1p5ns = $&flag"
rusage totcputime
.endc
.end
