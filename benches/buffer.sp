cml to cmos buffer into 50 fF
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n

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

* Hold code 32 until 43.75 ns, then step the code from 0 to 63 on input
* crossings, each hold a whole number of cycles ending in the three cycles read.
* A change that switches many trim units kicks the duty loop, which rings for
* up to 10 ns at ss, 1.14 V, -40 C, so those codes are held longer: 3.75 ns
* normally, 7.5 ns at codes 8, 24, 40 and 56, 11.25 ns at 16 and 48, and
* 15 ns at 0 and 32. The hold ends in periods are repeated in the control block.
vramp ramp 0 pwl(0 0 58.75n 0 58.751n 1 62.5n 1 62.501n 2 66.25n 2 66.251n 3 70n 3 70.001n 4
+ 73.75n 4 73.751n 5 77.5n 5 77.501n 6 81.25n 6 81.251n 7 85n 7 85.001n 8 92.5n 8 92.501n 9
+ 96.25n 9 96.251n 10 100n 10 100.001n 11 103.75n 11 103.751n 12 107.5n 12 107.501n 13 111.25n 13
+ 111.251n 14 115n 14 115.001n 15 118.75n 15 118.751n 16 130n 16 130.001n 17 133.75n 17 133.751n 18
+ 137.5n 18 137.501n 19 141.25n 19 141.251n 20 145n 20 145.001n 21 148.75n 21 148.751n 22 152.5n 22
+ 152.501n 23 156.25n 23 156.251n 24 163.75n 24 163.751n 25 167.5n 25 167.501n 26 171.25n 26
+ 171.251n 27 175n 27 175.001n 28 178.75n 28 178.751n 29 182.5n 29 182.501n 30 186.25n 30
+ 186.251n 31 190n 31 190.001n 32 205n 32 205.001n 33 208.75n 33 208.751n 34 212.5n 34 212.501n 35
+ 216.25n 35 216.251n 36 220n 36 220.001n 37 223.75n 37 223.751n 38 227.5n 38 227.501n 39
+ 231.25n 39 231.251n 40 238.75n 40 238.751n 41 242.5n 41 242.501n 42 246.25n 42 246.251n 43
+ 250n 43 250.001n 44 253.75n 44 253.751n 45 257.5n 45 257.501n 46 261.25n 46 261.251n 47 265n 47
+ 265.001n 48 276.25n 48 276.251n 49 280n 49 280.001n 50 283.75n 50 283.751n 51 287.5n 51
+ 287.501n 52 291.25n 52 291.251n 53 295n 53 295.001n 54 298.75n 54 298.751n 55 302.5n 55
+ 302.501n 56 310n 56 310.001n 57 313.75n 57 313.751n 58 317.5n 58 317.501n 59 321.25n 59
+ 321.251n 60 325n 60 325.001n 61 328.75n 61 328.751n 62 332.5n 62 332.501n 63)
bcode code 0 v = time < 43.75n ? 32 : floor(v(ramp) + 0.5)
bt0 t0 0 v = vdd*(floor(v(code)/1) - 2*floor(v(code)/2))
bt1 t1 0 v = vdd*(floor(v(code)/2) - 2*floor(v(code)/4))
bt2 t2 0 v = vdd*(floor(v(code)/4) - 2*floor(v(code)/8))
bt3 t3 0 v = vdd*(floor(v(code)/8) - 2*floor(v(code)/16))
bt4 t4 0 v = vdd*(floor(v(code)/16) - 2*floor(v(code)/32))
bt5 t5 0 v = vdd*(floor(v(code)/32) - 2*floor(v(code)/64))

xdut ip in o t0 t1 t2 t3 t4 t5 vdd 0 buffer
xload o 0 cap_cmim w=5.72u l=5.72u

.control
let period = 625p
let omega = 2*pi*1.6e9

* The coupled inverter takes its bias from the output's mean through about
* 260 kOhm into 0.25 pF, a 65 ns coupling time constant that the duty loop
* shortens to 2 to 8 ns over the corners. The mid code is read from 40 ns,
* five closed-loop time constants at the slowest corner (ff_cold), and each
* code on the last three cycles of its hold.
echo "progress: mid code read from 40 ns, five duty-loop time constants, then the 64 codes"
tran 3.125p 336.25n 0 3.125p
let half = 0.5*v(vdd)[0]

* time five cycles at the mid code
let bad = 0
let high = 0
foreach j 0 1 2 3 4
  let tstart = 40n + $j*period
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

* take the output levels half way through the last cycle's high and low times
let tnext = -1
meas tran tnext when v(o)=$&half rise=1 td=$&tfall > /dev/null
let thigh = (trise + tfall)/2
let tlow = (tfall + tnext)/2
meas tran vhigh find v(o) at=$&thigh > /dev/null
meas tran vlow find v(o) at=$&tlow > /dev/null
let lowpct = 100*abs(vlow)/v(vdd)[0]
let highpct = 100*vhigh/v(vdd)[0]
echo "buffer_low_pct_vdd = $&lowpct"
echo "buffer_high_pct_vdd = $&highpct"

* measure the delay from the input crossing to the rising output
let tcross = -1
let tout = -1
meas tran tcross when v(ip)=v(in) rise=1 td=40n > /dev/null
meas tran tout when v(o)=$&half rise=1 td=$&tcross > /dev/null
if (tcross < 40n) or (tout < tcross)
  echo "error: no input crossing or output edge for the delay"
  echo "buffer_delay_ps = nan"
else
  let delay = 1e12*(tout - tcross)
  echo "buffer_delay_ps = $&delay"
end

* measure the rise and fall times, 20 to 80 percent
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let t20 = -1
let t80 = -1
let t80f = -1
let t20f = -1
meas tran t20 when v(o)=$&v20 rise=1 td=40n > /dev/null
meas tran t80 when v(o)=$&v80 rise=1 td=$&t20 > /dev/null
meas tran t80f when v(o)=$&v80 fall=1 td=40n > /dev/null
meas tran t20f when v(o)=$&v20 fall=1 td=$&t80f > /dev/null
if (t20 < 40n) or (t80 < t20) or (t80f < 40n) or (t20f < t80f)
  echo "error: no edge for the rise and fall times"
  echo "buffer_rise_ps = nan"
  echo "buffer_fall_ps = nan"
else
  let rise = 1e12*(t80 - t20)
  let fall = 1e12*(t20f - t80f)
  echo "buffer_rise_ps = $&rise"
  echo "buffer_fall_ps = $&fall"
end

* measure the differential input amplitude
let vdiff = v(ip) - v(in)
meas tran swing pp vdiff from=40n to=43.125n > /dev/null
let amplitude = swing/2
echo "buffer_input_amp_v = $&amplitude"

* take each pin's capacitance from the fundamental of its current
foreach pin p n
  let current = i(vm{$pin})
  meas tran vmean avg v(i{$pin}) from=40n to=43.125n > /dev/null
  let voltage = v(i{$pin}) - vmean
  let isn = current*sin(omega*time)
  let icn = current*cos(omega*time)
  let vsn = voltage*sin(omega*time)
  let vcn = voltage*cos(omega*time)
  meas tran ia integ isn from=40n to=43.125n > /dev/null
  meas tran ib integ icn from=40n to=43.125n > /dev/null
  meas tran va integ vsn from=40n to=43.125n > /dev/null
  meas tran vb integ vcn from=40n to=43.125n > /dev/null
  let cin = 1e15*(ib*va - ia*vb)/(va^2 + vb^2)/omega
  let cin{$pin} = cin
end
echo "buffer_cin_ip_ff = $&cinp"
echo "buffer_cin_in_ff = $&cinn"
let cin = (cinp + cinn)/2
echo "buffer_cin_ff = $&cin"

* measure the supply power with the load
meas tran isup avg i(vsup) from=40n to=43.125n > /dev/null
let power = -1e6*isup*v(vdd)[0]
echo "buffer_power_uw = $&power"

* Time the last cycles of each code's hold from a known instant, since an
* absolute edge time keeps only 0.1 ps beyond 100 ns. Every instant is a whole
* number of cycles, so the edge's delay from it is its phase.
compose ends values 94 100 106 112 118 124 130 136 148 154 160 166 172 178 184 190 208 214 220 226 232 238 244 250 262 268 274 280 286 292 298 304 328 334 340 346 352 358 364 370 382 388 394 400 406 412 418 424 442 448 454 460 466 472 478 484 496 502 508 514 520 526 532 538
let edges = vector(64)
let duties = vector(64)
let trimbad = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let tstart = (ends[$code] - 3)*period
  let drise = -1
  let dfall = -1
  let dnext = -1
  meas tran drise trig at=$&tstart targ v(o) val=$&half rise=1 td=$&tstart > /dev/null
  let tafter = tstart + drise
  meas tran dfall trig at=$&tstart targ v(o) val=$&half fall=1 td=$&tafter > /dev/null
  let tafter = tstart + dfall
  meas tran dnext trig at=$&tstart targ v(o) val=$&half rise=1 td=$&tafter > /dev/null
  if (drise < 0) or (dfall < drise) or (dnext < dfall)
    let trimbad = 1
  end
  let edges[$code] = drise
  let duties[$code] = 100*(dfall - drise)/(dnext - drise)
end

* refer each edge to code 32 within one period
let shift = edges - edges[32]
let shift = 1e12*(shift - period*floor(shift/period + 0.5))
let early = shift[32] - shift[0]
let late = shift[63] - shift[32]
let steps = shift[1,63] - shift[0,62]
let stepmax = 360*vecmax(steps)/625
let stepmin = 360*vecmin(steps)/625
let monotonic = 0
if vecmin(steps) > 0
  let monotonic = 1
end
if trimbad
  echo "error: no output edge in the code sweep"
  let monotonic = 0
end
let dutymove = vecmax(duties) - vecmin(duties)
let dutylow = duties[0]
let dutyhigh = duties[63]
echo "buffer_trim_early_ps = $&early"
echo "buffer_trim_late_ps = $&late"
echo "buffer_trim_step_max_deg = $&stepmax"
echo "buffer_trim_step_min_deg = $&stepmin"
echo "buffer_trim_monotonic = $&monotonic"
echo "buffer_trim_duty_move_pct = $&dutymove"
echo "buffer_duty_code0_pct = $&dutylow"
echo "buffer_duty_code63_pct = $&dutyhigh"
destroy all

* repeat the duty with 30 percent less input
echo "progress: low amplitude, read from 40 ns"
alterparam amp=0.069
reset
tran 3p 42.5n 0 3p
let period = 625p
let half = 0.5*v(vdd)[0]
let bad = 0
let high = 0
foreach j 0 1 2
  let tstart = 40n + $j*period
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
.endc
.end
