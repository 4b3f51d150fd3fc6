pfd reset pulse alone, for the loop model's fit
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

* reset pulse at zero offset
alterparam toff=0
reset
tran 5p 40n
meas tran vs find v(vdd) at=1n > /dev/null
let vh = vs/2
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
echo "pfd_reset_pulse_ps = $&ovr"

.endc
.end
