phase selector under mismatch on eight buffers' edges
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n

* The first step starts after 30 periods, while the buffers' bias loops settle. After ten periods
* the first input read 7.4 ps away from its repeat in the ninth step at ss_hot.
.param tidle=4n tfirst=18.75n tstep=3.75n
.csparam tidle={tidle}
.csparam tfirst={tfirst}
.csparam tstep={tstep}

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* Each buffer is fed as in the buffer bench, a sine behind 200 Ohm, a cell's series capacitance
* and the bias resistor, phase k lagging by k times 45 degrees.
.subckt selector_feed p n cm vdda shift=0 freq=1.6g amp=0.098 ramp=1n
bsp sp 0 v = 0.9 + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - shift*pi/4)
bsn sn 0 v = 0.9 - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - shift*pi/4)
rsp sp cp 200
rsn sn cn 200
xcp cp p cap_cmim w=8u l=8u
xcn cn n cap_cmim w=8u l=8u
xrbp p cm 0 rhigh w=0.5u l=30u b=0
xrbn n cm 0 rhigh w=0.5u l=30u b=0
xcwp p 0 cparasitic c=10f
xcwn n 0 cparasitic c=10f
.ends selector_feed

xfeed0 ip0 in0 cm vdda selector_feed shift=0
xfeed1 ip1 in1 cm vdda selector_feed shift=1
xfeed2 ip2 in2 cm vdda selector_feed shift=2
xfeed3 ip3 in3 cm vdda selector_feed shift=3
xfeed4 ip4 in4 cm vdda selector_feed shift=4
xfeed5 ip5 in5 cm vdda selector_feed shift=5
xfeed6 ip6 in6 cm vdda selector_feed shift=6
xfeed7 ip7 in7 cm vdda selector_feed shift=7

* buffers at delay code 32
xbuf0 ip0 in0 ph0 0 0 0 0 0 vdd vdd 0 buffer
xbuf1 ip1 in1 ph1 0 0 0 0 0 vdd vdd 0 buffer
xbuf2 ip2 in2 ph2 0 0 0 0 0 vdd vdd 0 buffer
xbuf3 ip3 in3 ph3 0 0 0 0 0 vdd vdd 0 buffer
xbuf4 ip4 in4 ph4 0 0 0 0 0 vdd vdd 0 buffer
xbuf5 ip5 in5 ph5 0 0 0 0 0 vdd vdd 0 buffer
xbuf6 ip6 in6 ph6 0 0 0 0 0 vdd vdd 0 buffer
xbuf7 ip7 in7 ph7 0 0 0 0 0 vdd vdd 0 buffer

* Load each phase line with the serializer's 50 fF and the line's wire. The wire is an estimate of
* 8 fF, about 100 um of metal 3 at 0.08 fF/um running past eight selectors side by side.
xser0 ph0 0 cap_cmim w=5.72u l=5.72u
xser1 ph1 0 cap_cmim w=5.72u l=5.72u
xser2 ph2 0 cap_cmim w=5.72u l=5.72u
xser3 ph3 0 cap_cmim w=5.72u l=5.72u
xser4 ph4 0 cap_cmim w=5.72u l=5.72u
xser5 ph5 0 cap_cmim w=5.72u l=5.72u
xser6 ph6 0 cap_cmim w=5.72u l=5.72u
xser7 ph7 0 cap_cmim w=5.72u l=5.72u
xwire0 ph0 0 cparasitic c=8f
xwire1 ph1 0 cparasitic c=8f
xwire2 ph2 0 cparasitic c=8f
xwire3 ph3 0 cparasitic c=8f
xwire4 ph4 0 cparasitic c=8f
xwire5 ph5 0 cparasitic c=8f
xwire6 ph6 0 cparasitic c=8f
xwire7 ph7 0 cparasitic c=8f

* One-hot rotation. Every line is idle until tidle, then r steps from 0 to 7 every tstep from
* tfirst and goes back to 0 for a ninth step that repeats the first.
vrot0 rot0 0 pwl(0 0 {tidle} 0 {tidle+50p} {vdd} {tfirst+tstep} {vdd} {tfirst+tstep+50p} 0 {tfirst+8*tstep} 0 {tfirst+8*tstep+50p} {vdd})
vrot1 rot1 0 pwl(0 0 {tfirst+1*tstep} 0 {tfirst+1*tstep+50p} {vdd} {tfirst+2*tstep} {vdd} {tfirst+2*tstep+50p} 0)
vrot2 rot2 0 pwl(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+50p} {vdd} {tfirst+3*tstep} {vdd} {tfirst+3*tstep+50p} 0)
vrot3 rot3 0 pwl(0 0 {tfirst+3*tstep} 0 {tfirst+3*tstep+50p} {vdd} {tfirst+4*tstep} {vdd} {tfirst+4*tstep+50p} 0)
vrot4 rot4 0 pwl(0 0 {tfirst+4*tstep} 0 {tfirst+4*tstep+50p} {vdd} {tfirst+5*tstep} {vdd} {tfirst+5*tstep+50p} 0)
vrot5 rot5 0 pwl(0 0 {tfirst+5*tstep} 0 {tfirst+5*tstep+50p} {vdd} {tfirst+6*tstep} {vdd} {tfirst+6*tstep+50p} 0)
vrot6 rot6 0 pwl(0 0 {tfirst+6*tstep} 0 {tfirst+6*tstep+50p} {vdd} {tfirst+7*tstep} {vdd} {tfirst+7*tstep+50p} 0)
vrot7 rot7 0 pwl(0 0 {tfirst+7*tstep} 0 {tfirst+7*tstep+50p} {vdd} {tfirst+8*tstep} {vdd} {tfirst+8*tstep+50p} 0)

* Selector j enables input m on rot((m - j) mod 8), as in the monitor. Selector 0 is measured and
* drives a sampler whose clock rests low. The other seven load the lines as the product does,
* each output into 25 fF for its sampler.
xsel0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot0 rot1 rot2 rot3 rot4 rot5 rot6 rot7 out0 vdd 0 selector
xsampler out0 0 q vdd 0 sampler
xsel1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot7 rot0 rot1 rot2 rot3 rot4 rot5 rot6 out1 vdd 0 selector
xsel2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot6 rot7 rot0 rot1 rot2 rot3 rot4 rot5 out2 vdd 0 selector
xsel3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot5 rot6 rot7 rot0 rot1 rot2 rot3 rot4 out3 vdd 0 selector
xsel4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot4 rot5 rot6 rot7 rot0 rot1 rot2 rot3 out4 vdd 0 selector
xsel5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot3 rot4 rot5 rot6 rot7 rot0 rot1 rot2 out5 vdd 0 selector
xsel6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot2 rot3 rot4 rot5 rot6 rot7 rot0 rot1 out6 vdd 0 selector
xsel7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rot1 rot2 rot3 rot4 rot5 rot6 rot7 rot0 out7 vdd 0 selector
xcs1 out1 0 cparasitic c=25f
xcs2 out2 0 cparasitic c=25f
xcs3 out3 0 cparasitic c=25f
xcs4 out4 0 cparasitic c=25f
xcs5 out5 0 cparasitic c=25f
xcs6 out6 0 cparasitic c=25f
xcs7 out7 0 cparasitic c=25f

* Pin capacitance from the charge of a 40 ps full-swing edge on a separate selector, whose input 0
* is enabled and input 1 disabled, with the other inputs low.
vstep step 0 pwl(0 0 2n 0 2.04n {vdd} 3n {vdd} 3.04n 0)
vpinon step pinon 0
vpinoff step pinoff 0
xprobe pinon pinoff 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 probeout vdd 0 selector
xcprobe probeout 0 cparasitic c=25f

.control
let period = 625p
let tstop = tfirst + 9*tstep
echo "progress: selector bench to $&tstop s"
tran 2p $&tstop 0 2p

let half = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let bad = 0

* read the output while every input is disabled
meas tran idle max v(out0) from=2n to=$&tidle > /dev/null
let idle_pct = 100*idle/v(vdd)[0]

* read the pin charges
meas tran qonr integ i(vpinon) from=1.95n to=2.6n > /dev/null
meas tran qonf integ i(vpinon) from=2.95n to=3.6n > /dev/null
meas tran qoffr integ i(vpinoff) from=1.95n to=2.6n > /dev/null
meas tran qofff integ i(vpinoff) from=2.95n to=3.6n > /dev/null
let pin = 1e15*(abs(qonr) + abs(qonf))/(2*v(vdd)[0])
let pinoff = 1e15*(abs(qoffr) + abs(qofff))/(2*v(vdd)[0])

* time two cycles of each step, two cycles after its enable changes
let rise = vector(9)*0
let fall = vector(9)*0
let edge = vector(9)*0
foreach s 0 1 2 3 4 5 6 7 8
  set m = $s
  if $s = 8
    set m = 0
  end
  foreach c 0 1
    let tc = tfirst + $s*tstep + (2 + $c)*period
    let tin = -1
    let tinf = -1
    let dr = -1
    let df = -1
    let tr = -1
    meas tran tin when v(ph$m)=$&half rise=1 td=$&tc > /dev/null
    meas tran dr trig v(ph$m) val=$&half rise=1 td=$&tc targ v(out0) val=$&half rise=1 td=$&tin > /dev/null
    meas tran tr trig v(out0) val=$&low rise=1 td=$&tin targ v(out0) val=$&high rise=1 td=$&tin > /dev/null
    meas tran tinf when v(ph$m)=$&half fall=1 td=$&tin > /dev/null
    meas tran df trig v(ph$m) val=$&half fall=1 td=$&tin targ v(out0) val=$&half fall=1 td=$&tinf > /dev/null
    if (tin < tc) or (tinf < tin) or (dr <= 0) or (df <= 0) or (tr <= 0) or (dr > period/2) or (df > period/2)
      let bad = 1
    end
    let rise[$s] = rise[$s] + 1e12*dr/2
    let fall[$s] = fall[$s] + 1e12*df/2
    let edge[$s] = edge[$s] + 1e12*tr/2
  end
end

* refer each input to the mean of the eight on its own edge
let riseeight = rise[0,7]
let falleight = fall[0,7]
let risemean = mean(riseeight)
let fallmean = mean(falleight)
let risedev = riseeight - risemean
let falldev = falleight - fallmean
let skew = max(vecmax(abs(risedev)), vecmax(abs(falldev)))
let repeat = max(abs(rise[8] - rise[0]), abs(fall[8] - fall[0]))
let edgeeight = edge[0,7]
let edgemax = vecmax(edgeeight)

if bad
  echo "error: an edge of the selector's output is missing"
  echo "selector_skew_ps = nan"
  echo "selector_rise_ps = nan"
else
  foreach m 0 1 2 3 4 5 6 7
    let value = risedev[$m]
    echo "selector_input{$m}_rise_ps = $&value"
    let value = falldev[$m]
    echo "selector_input{$m}_fall_ps = $&value"
  end
  echo "selector_delay_rise_ps = $&risemean"
  echo "selector_delay_fall_ps = $&fallmean"
  echo "selector_skew_ps = $&skew"
  echo "selector_repeat_ps = $&repeat"
  echo "selector_rise_ps = $&edgemax"
end
echo "selector_pin_ff = $&pin"
echo "selector_pin_off_ff = $&pinoff"
echo "selector_idle_pct_vdd = $&idle_pct"
.endc
.end
