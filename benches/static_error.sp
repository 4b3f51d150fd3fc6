static phase offset of the pfd, pump and filter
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
let period = 10n

* The filter integrates the net charge, so mid drifts at Q/C per cycle. The drift over
* five whole cycles, after four cycles for the pump's replica loop to settle, is compared at
* three offsets, and the zero crossing of the fitted line is the static error.
let offsets = vector(3)
let offsets[0] = -40e-12
let offsets[1] = 0
let offsets[2] = 40e-12
let drift = vector(3)
let k = 0
while k < 3
  let off = offsets[k]
  alterparam toff = $&off
  reset
  tran 20p 107n 0 20p
  meas tran mstart avg v(mid) from=45n to=55n > /dev/null
  meas tran mstop avg v(mid) from=95n to=105n > /dev/null
  let drift[k] = (mstop - mstart)/5
  let offps = off*1e12
  let duv = drift[k]*1e6
  echo "offset $&offps ps: mid drifts $&duv uV a cycle"
  destroy all
  let k = k + 1
end

* least-squares line through the three points
let xm = mean(offsets)
let ym = mean(drift)
let sxy = mean((offsets - xm)*(drift - ym))
let sxx = mean((offsets - xm)*(offsets - xm))
let slope = sxy/sxx
let zero = 1e12*(xm - ym/slope)
let resid = 1e6*vecmax(abs(drift - ym - slope*(offsets - xm)))
echo "fit residual $&resid uV a cycle"
echo "static_error_ps = $&zero"
* The slope is the charge each picosecond of error puts on the filter, over C1 + C2: the
* loop model takes it against the pump's DC current as the short pulses' efficiency.
let slopeuv = slope*1e-6
echo "static_slope_uv_per_ps = $&slopeuv"
rusage totcputime
.endc
.end
