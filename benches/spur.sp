reference ripple on vctrl from the pfd, pump and filter in lock
* toff is how far fb lags ref, vset the settled vctrl
.param toff=0 vset=0.6
.options method=trap reltol=1e-4

* supplies
vdd vdd 0 {vdd}

* 100 MHz clocks, 50 ps edges, through 100 Ohm
vref refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vfb fbs 0 pulse(0 {vdd} {5n+toff} 50p 50p 4.95n 10n)
rref refs ref 100
rfb fbs fb 100

* detector, pump at code 2 and filter
ibias vdd ibias 50u
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vpre preset 0 0
xpfd ref fb up upb dn dnb phase_err vdd 0 pfd
xcp up upb dn dnb vctrl preset icp0 icp1 ibias vdd 0 charge_pump
xlf vctrl mid 0 loop_filter
xcerr phase_err 0 cap_cmim w=4u l=4u

* start the filter at the settled control voltage
.ic v(vctrl)={vset} v(mid)={vset}

.control
set noaskquit
let fref = 100e6
let lock = 0
let drift = vector(2)
let offsets = vector(2)
let offsets[0] = -20e-12
let offsets[1] = 20e-12
let slope = 0

* find the lock offset, where mid stops drifting
let k = 0
while k < 2
  let off = offsets[k]
  alterparam toff = $&off
  reset
  tran 20p 107n 0 20p
  meas tran mstart avg v(mid) from=45n to=55n > /dev/null
  meas tran mstop avg v(mid) from=95n to=105n > /dev/null
  let drift[k] = (mstop - mstart)/5
  destroy all
  let k = k + 1
end
let lock = offsets[0] - drift[0]*(offsets[1] - offsets[0])/(drift[1] - drift[0])
let lockps = 1e12*lock
echo "lock offset $&lockps ps"

* Run six cycles for the ripple to settle (R1 C2 is about 12 ns), then keep six whole
* reference periods on a uniform grid.
alterparam toff = $&lock
reset
tran 5p 125n 65n 20p

* The loop is open, so vctrl creeps with the residual net charge. The creep is taken from the
* means of the first and last period, because a line fitted through the whole window would
* also follow the ripple's own shape within each period.
meas tran vfirst avg v(vctrl) from=65n to=75n > /dev/null
meas tran vlast avg v(vctrl) from=115n to=125n > /dev/null
let slope = (vlast - vfirst)/50n
let creep = 1e6*slope*10n
echo "vctrl creeps $&creep uV a cycle"

* uniform grid and trapezoidal weights
linearize v(vctrl)
let t = time - time[0]
let n = length(t)
let last = n - 1
set ls = "$&last"
let w = 1 + 0*t
let w[0] = 0.5
let w[$ls] = 0.5

* take out the creep
let tm = mean(t)
let vm = mean(v(vctrl))
let ripple = v(vctrl) - vm - slope*(t - tm)

* harmonic amplitudes by trapezoidal sums
let h = 1
while h < 4
  let ph = 2*pi*h*fref*t
  let ca = 2*mean(w*ripple*cos(ph))*n/(n - 1)
  let sb = 2*mean(w*ripple*sin(ph))*n/(n - 1)
  let amp = 1e6*sqrt(ca*ca + sb*sb)
  set hs = "$&h"
  echo "spur_vctrl_h{$hs}_uv = $&amp"
  let h = h + 1
end
rusage totcputime
.endc
.end
