pfd bench, 100 MHz ref and fb at offsets
* toff is how far fb lags ref (negative when fb leads)
.param toff=0
.options method=trap

* supplies, the pfd on its own source for power
vdd vdd 0 {vdd}
vpfd vddp 0 {vdd}

* 100 MHz clocks, 50 ps edges, through 100 Ohm
vref refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vfb fbs 0 pulse(0 {vdd} {5n+toff} 50p 50p 4.95n 10n)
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

* reset pulse and power at zero offset
alterparam toff=0
reset
tran 5p 40n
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

* net up minus dn width at plus and minus 100 ps
alterparam toff=100e-12
reset
tran 5p 40n
let ud = v(up) - v(dn)
meas tran area integ ud from=25n to=35n > /dev/null
let net = 1e12*area/$vsup
echo "pfd_up_width_ps_at_100ps = $&net"
alterparam toff=-100e-12
reset
tran 5p 40n
let ud = v(up) - v(dn)
meas tran area integ ud from=25n to=35n > /dev/null
let net = 1e12*area/$vsup
echo "pfd_up_width_ps_at_minus_100ps = $&net"

* dead zone, the smallest offset from which the net width tracks within 10 percent, 0 if it tracks down to 1 ps, 100 if it fails at 50 ps
set deadzone = 100
set tracking = 1
foreach off 50e-12 20e-12 10e-12 5e-12 2e-12 1e-12
  if $tracking eq 1
    alterparam toff=$off
    reset
    tran 5p 40n
    let ud = v(up) - v(dn)
    meas tran area integ ud from=25n to=35n > /dev/null
    let netp = 1e12*area/$vsup
    set netlate = "$&netp"
    alterparam toff=-$off
    reset
    tran 5p 40n
    let ud = v(up) - v(dn)
    meas tran area integ ud from=25n to=35n > /dev/null
    let netn = 1e12*area/$vsup
    let netp = $netlate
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
alterparam toff=3e-9
reset
tran 20p 40n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_late_3ns = $&flag"
alterparam toff=-3e-9
reset
tran 20p 40n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_early_3ns = $&flag"
alterparam toff=0.5e-9
reset
tran 20p 40n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_late_0p5ns = $&flag"
alterparam toff=1.5e-9
reset
tran 20p 40n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_late_1p5ns = $&flag"
alterparam toff=-0.5e-9
reset
tran 20p 40n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_early_0p5ns = $&flag"
alterparam toff=-1.5e-9
reset
tran 20p 40n
meas tran pe find v(phase_err) at=35n > /dev/null
let flag = pe gt $vhalf
echo "pfd_phase_err_early_1p5ns = $&flag"
rusage totcputime
.endc
.end
