sampler on a transistor buffer's edges at the ring's rate
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n load=3.9u
.param clockdelay=5n

* The clock period is 18.5 data periods (86.5 MHz, near the ring), so the edges sample the data
* high and low in turn and q toggles every cycle.
.param clockperiod={18.5/freq}

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vsamp vdds 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* feed the buffer as an interpolator output, as in the buffer bench
bsp sp 0 v = 0.9 + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bsn sn 0 v = 0.9 - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
rsp sp cp 200
rsn sn cn 200
xcp cp ip cap_cmim w=8u l=8u
xcn cn in cap_cmim w=8u l=8u
xrbp ip cm 0 rhigh w=0.5u l=30u b=0
xrbn in cm 0 rhigh w=0.5u l=30u b=0
xcwp ip 0 cparasitic c=10f
xcwn in 0 cparasitic c=10f

* buffer at mid code 32, loaded to 50 fF with the sampler's data pin
vt5 t5 0 {vdd}
xbuf ip in o 0 0 0 0 0 t5 vdd 0 buffer
xload o 0 cap_cmim w={load} l={load}
vmd o d 0

* clock with the ring's edges through 100 Ohm
vclock cs 0 pulse(0 {vdd} {clockdelay - 40p} 80p 80p {clockperiod/2 - 80p} {clockperiod})
rclock cs clk 100

* device under test on its own supply, q loaded by a flop input and its wire
xdut d clk q vdds 0 sampler
xcq q 0 cap_cmim w=3u l=3u

.control

* find the data's rising edge near 3.3 ns, then put the first clock edge mid-way in its high time
* vectors die with each new plot, so the clock's start is kept in a shell variable
echo "progress: data phase"
tran 2p 4.2n 0 5p
let half = v(vdd)[0]/2
let tdata = -1
meas tran tdata when v(o)=$&half rise=1 td=3.3n > /dev/null
if tdata < 3.3n
  echo "error: no rising data edge"
end
let first = tdata + 5*625p + 625p/4
set firstclock = "$&first"
alterparam clockdelay=$&first
reset

* five ring cycles, q high after the even edges and low after the odd ones. The first cycle only
* sets q, which may start at either level.
echo "progress: five clock cycles"
tran 2p 66n 0 5p
let first = $firstclock
let vs = v(vdd)[0]
let half = vs/2
let period = 625p
let clockperiod = 18.5*period
let worstrise = 0
let worstfall = 0
let bad = 0
let held = 1
foreach m 1 2 3 4
  let tclk = first + $m*clockperiod
  let after = tclk + 1n
  let before = tclk + clockperiod - 100p
  let tq = -1
  meas tran qafter find v(q) at=$&after > /dev/null
  meas tran qbefore find v(q) at=$&before > /dev/null
  meas tran qlow min v(q) from=$&after to=$&before > /dev/null
  meas tran qhigh max v(q) from=$&after to=$&before > /dev/null
  if abs(qhigh - qlow) > 0.2*vs
    let held = 0
  end
  echo "progress: cycle $m, q $&qafter V 1 ns after the clock edge, $&qlow to $&qhigh V until the next"
  let odd = $m - 2*floor($m/2)
  if odd = 0
    meas tran tq when v(q)=$&half rise=1 td=$&tclk > /dev/null
    if (tq < tclk) or (tq > after) or (qafter < 0.9*vs)
      let bad = 1
    else
      let delay = tq - tclk
      if delay > worstrise
        let worstrise = delay
      end
    end
  else
    meas tran tq when v(q)=$&half fall=1 td=$&tclk > /dev/null
    if (tq < tclk) or (tq > after) or (qafter > 0.1*vs)
      let bad = 1
    else
      let delay = tq - tclk
      if delay > worstfall
        let worstfall = delay
      end
    end
  end
end

* measure the sampler's own supply power over the last four cycles
let start = first + clockperiod
let stop = first + 5*clockperiod
meas tran isupply avg i(vsamp) from=$&start to=$&stop > /dev/null
let power = -isupply*vs*1e6

* measure the charge drawn by the clock pin over one rising edge
let qstart = first + clockperiod - 100p
let qstop = qstart + 600p
meas tran qclock integ i(vclock) from=$&qstart to=$&qstop > /dev/null
let cclock = -qclock/vs*1e15

* take the data pin's capacitance from the fundamental of its current over four data periods
let omega = 2*pi*1.6e9
let from = first + 2n
let to = from + 4*period
meas tran vmean avg v(d) from=$&from to=$&to > /dev/null
let voltage = v(d) - vmean
let isn = i(vmd)*sin(omega*time)
let icn = i(vmd)*cos(omega*time)
let vsn = voltage*sin(omega*time)
let vcn = voltage*cos(omega*time)
meas tran ia integ isn from=$&from to=$&to > /dev/null
meas tran ib integ icn from=$&from to=$&to > /dev/null
meas tran va integ vsn from=$&from to=$&to > /dev/null
meas tran vb integ vcn from=$&from to=$&to > /dev/null
let cdata = 1e15*(ib*va - ia*vb)/(va^2 + vb^2)/omega

* measure the data edge the sampler sees, 20 to 80 percent
let v20 = 0.2*vs
let v80 = 0.8*vs
meas tran t20 when v(d)=$&v20 rise=1 td=$&from > /dev/null
meas tran t80 when v(d)=$&v80 rise=1 td=$&t20 > /dev/null
let edge = 1e12*(t80 - t20)

* report
let resolves = 1 - bad
let clkqrise = 1e12*worstrise
let clkqfall = 1e12*worstfall
let clktoq = clkqrise
if clkqfall > clkqrise
  let clktoq = clkqfall
end
if bad
  echo "error: q did not take the sampled level within 1 ns"
end
echo "sampler_clk_to_q_rise_ps = $&clkqrise"
echo "sampler_clk_to_q_fall_ps = $&clkqfall"
echo "sampler_clk_to_q_ps = $&clktoq"
echo "sampler_resolves = $&resolves"
echo "sampler_holds = $&held"
echo "sampler_power_uw = $&power"
echo "sampler_cclk_ff = $&cclock"
echo "sampler_cdata_ff = $&cdata"
echo "sampler_data_rise_ps = $&edge"
.endc
.end
