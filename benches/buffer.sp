cml to cmos buffer into 50 fF
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n code=16

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* Each input is fed as an interpolator output: a sine behind 200 Ohm, a cell's
* worth of series capacitance and the 100 kOhm bias resistor to the common mode.
* The source amplitude gives 0.147 V differential at the pins. The interpolator
* bench delivers 0.185 V to eight of these buffers at tt, so the bench errs low.
bsp sp 0 v = 0.9 + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bsn sn 0 v = 0.9 - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
rsp sp cp 200
rsn sn cn 200
xcp cp np cap_cmim w=8u l=8u
xcn cn nn cap_cmim w=8u l=8u
xrbp np cm 0 rhigh w=0.5u l=30u b=0
xrbn nn cm 0 rhigh w=0.5u l=30u b=0
xcwp np 0 cparasitic c=10f
xcwn nn 0 cparasitic c=10f

* measure the input currents
vmp np ip 0
vmn nn in 0

* set the trim code, bit i on dtrim(i)
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

xdut ip in o t0 t1 t2 t3 t4 vdd 0 buffer
xload o 0 cap_cmim w=5.72u l=5.72u

.control
let period = 625p
let omega = 2*pi*1.6e9

* run the mid code, five cycles after the start
echo "progress: mid code"
tran 2p 7.8n 0 2p
let half = 0.5*v(vdd)[0]
let bad = 0
let high = 0
foreach j 0 1 2 3 4
  let tstart = 4n + $j*period
  let trise = -1
  let tfall = -1
  meas tran trise when v(o)=$&half rise=1 td=$&tstart > /dev/null
  meas tran tfall when v(o)=$&half fall=1 td=$&trise > /dev/null
  if (trise < tstart) or (tfall < trise)
    let bad = 1
  end
  let high = high + tfall - trise
end
let duty = 100*high/(5*period)
if bad
  echo "error: no output edge at the mid code"
  echo "buffer_duty_pct = nan"
else
  echo "buffer_duty_pct = $&duty"
end

* measure the delay from the input crossing to the rising output
let tcross = -1
let tout = -1
meas tran tcross when v(ip)=v(in) rise=1 td=4n > /dev/null
meas tran tout when v(o)=$&half rise=1 td=$&tcross > /dev/null
if (tcross < 4n) or (tout < tcross)
  echo "error: no input crossing or output edge for the delay"
  echo "buffer_delay_ps = nan"
else
  let delay = 1e12*(tout - tcross)
  echo "buffer_delay_ps = $&delay"
end

* measure the rise time, 20 to 80 percent
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let t20 = -1
let t80 = -1
meas tran t20 when v(o)=$&v20 rise=1 td=4n > /dev/null
meas tran t80 when v(o)=$&v80 rise=1 td=$&t20 > /dev/null
if (t20 < 4n) or (t80 < t20)
  echo "error: no rising edge for the rise time"
  echo "buffer_rise_ps = nan"
else
  let rise = 1e12*(t80 - t20)
  echo "buffer_rise_ps = $&rise"
end

* measure the differential input amplitude
let vdiff = v(ip) - v(in)
meas tran swing pp vdiff from=4n to=7.125n > /dev/null
let amplitude = swing/2
echo "buffer_input_amp_v = $&amplitude"

* take each pin's capacitance from the fundamental of its current
foreach pin p n
  let current = i(vm{$pin})
  meas tran vmean avg v(i{$pin}) from=4n to=7.125n > /dev/null
  let voltage = v(i{$pin}) - vmean
  let isn = current*sin(omega*time)
  let icn = current*cos(omega*time)
  let vsn = voltage*sin(omega*time)
  let vcn = voltage*cos(omega*time)
  meas tran ia integ isn from=4n to=7.125n > /dev/null
  meas tran ib integ icn from=4n to=7.125n > /dev/null
  meas tran va integ vsn from=4n to=7.125n > /dev/null
  meas tran vb integ vcn from=4n to=7.125n > /dev/null
  let cin = 1e15*(ib*va - ia*vb)/(va^2 + vb^2)/omega
  let cin{$pin} = cin
end
echo "buffer_cin_ip_ff = $&cinp"
echo "buffer_cin_in_ff = $&cinn"
let cin = (cinp + cinn)/2
echo "buffer_cin_ff = $&cin"

* measure the supply power with the load
meas tran isup avg i(vsup) from=4n to=7.125n > /dev/null
let power = -1e6*isup*v(vdd)[0]
echo "buffer_power_uw = $&power"

* repeat the duty with 30 percent less input
echo "progress: low amplitude"
alterparam amp=0.069
reset
tran 3p 6n 0 3p
let period = 625p
let half = 0.5*v(vdd)[0]
let bad = 0
let high = 0
foreach j 0 1 2
  let tstart = 3.4n + $j*period
  let trise = -1
  let tfall = -1
  meas tran trise when v(o)=$&half rise=1 td=$&tstart > /dev/null
  meas tran tfall when v(o)=$&half fall=1 td=$&trise > /dev/null
  if (trise < tstart) or (tfall < trise)
    let bad = 1
  end
  let high = high + tfall - trise
end
let duty = 100*high/(3*period)
if bad
  echo "error: no output edge at low amplitude"
  echo "buffer_duty_low_amp_pct = nan"
else
  echo "buffer_duty_low_amp_pct = $&duty"
end
alterparam amp=0.098
destroy all

* sweep the trim, duty over three cycles at each code
* The coupled stages are still settling at 2 ns, so the cycles are taken from 3.3 ns.
* vectors die with each new plot, so running results are kept in shell variables
echo "progress: trim sweep"
alterparam ramp=0.6n
set trimbad = 0
set stepmin = 1000
set stepmax = -1000
set previous = none
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  tran 3p 5.9n 0 3p
  let period = 625p
  let half = 0.5*v(vdd)[0]
  let high = 0
  foreach j 0 1 2
    let tstart = 3.3n + $j*period
    let trise = -1
    let tfall = -1
    meas tran trise when v(o)=$&half rise=1 td=$&tstart > /dev/null
    meas tran tfall when v(o)=$&half fall=1 td=$&trise > /dev/null
    if (trise < tstart) or (tfall < trise)
      set trimbad = 1
    end
    let high = high + tfall - trise
  end
  let duty = 100*high/(3*period)
  if $code = 0
    set dutylow = "$&duty"
  end
  if $code = 16
    set dutymid = "$&duty"
  end
  if $code = 31
    set dutyhigh = "$&duty"
  end
  echo "progress: code $code duty $&duty"

  * a higher code must move the rising edge later, so each step is taken as the fall in duty
  if $code > 0
    let step = $previous - duty
    if step < $stepmin
      set stepmin = "$&step"
    end
    if step > $stepmax
      set stepmax = "$&step"
    end
  end
  set previous = "$&duty"
  destroy all
end
let monotonic = 0
if $stepmin > 0
  let monotonic = 1
end
if $trimbad = 1
  echo "error: no output edge in the trim sweep"
  let monotonic = 0
end
let rangelow = $dutylow - $dutymid
let rangehigh = $dutyhigh - $dutymid
echo "buffer_trim_step_min_pct = $stepmin"
echo "buffer_trim_step_max_pct = $stepmax"
echo "buffer_trim_range_low_pct = $&rangelow"
echo "buffer_trim_range_high_pct = $&rangehigh"
echo "buffer_trim_monotonic = $&monotonic"
.endc
.end
