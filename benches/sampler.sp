sampler offset sweep across the data edges
.options method=trap

* supply
vsup vdd 0 {vdd}

* data, 1.6 GHz rail-to-rail phase with 25 ps edges from a 100 Ohm buffer
vdata dsource 0 pulse(0 {vdd} 102.5p 25p 25p 287.5p 625p)
rdata dsource d 100
xcwd d 0 cparasitic c=5f

* clock with the ring's edges (65 ps from 10 to 90 %), 17.5 data periods plus 0.5 ps long,
* so every second edge lands 1 ps later on a rising data edge
vclock csource 0 pulse(0 {vdd} 5n 80p 80p 5389p 10938p)
rclock csource clk 100

* device under test, q loaded by a flop input and its wire
xdut d clk q vdd 0 sampler
xcq q 0 cap_cmim w=3u l=3u

.control
let period = 10938p
let edges = 60
let gridstep = 5p
tran 5p 1.32u 0 10p

* find the first clock edge and the data crossings next to it
let vs = v(vdd)[0]
let half = vs/2
meas tran tclk0 trig at=0 targ v(clk) val=$&half rise=1 > /dev/null
let before = tclk0 - 937p
meas tran tdata0 trig at=0 targ v(d) val=$&half rise=1 td=$&before > /dev/null
let before = tclk0 + period - 937p
meas tran tdatafall0 trig at=0 targ v(d) val=$&half fall=1 td=$&before > /dev/null
let rise0 = tclk0 - tdata0 - 625p
let fall0 = tclk0 + period - tdatafall0 - 625p

* measure clk to q on a rising and a falling q, far from any data edge
let after = tclk0 + 100p
meas tran tcqrise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=$&after > /dev/null
let after = tclk0 + period + 100p
meas tran tcqfall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=$&after > /dev/null

* measure supply power over the whole sweep
let stop = tclk0 + 2*edges*period
meas tran isupply avg i(vsup) from=$&tclk0 to=$&stop > /dev/null

* measure the charge drawn by the clock pin over one rising edge
let qstart = tclk0 + 2*period - 50p
let qstop = qstart + 600p
meas tran qclock integ i(vclock) from=$&qstart to=$&qstop > /dev/null

* read q 1 ns after every clock edge and find where the decision changes
linearize v(q)
let qgrid = v(q)
setplot tran1
let m = 0
let risefirst = -1
let fallfirst = -1
let risechanges = 0
let fallchanges = 0
let riseprevious = 0
let fallprevious = 1
while m < edges
  let index = floor((tclk0 + 2*m*period + 1n)/gridstep + 0.5)
  let risebit = 0
  if tran2.qgrid[index] > half
    let risebit = 1
  end
  let index = floor((tclk0 + (2*m + 1)*period + 1n)/gridstep + 0.5)
  let fallbit = 0
  if tran2.qgrid[index] > half
    let fallbit = 1
  end
  if risebit <> riseprevious
    let risechanges = risechanges + 1
    if risefirst < 0
      let risefirst = m
    end
  end
  if fallbit <> fallprevious
    let fallchanges = fallchanges + 1
    if fallfirst < 0
      let fallfirst = m
    end
  end
  let riseprevious = risebit
  let fallprevious = fallbit
  let m = m + 1
end
let offset = rise0 + (risefirst - 0.5)*1p
let offsetfall = fall0 + (fallfirst - 0.5)*1p
echo "sweep: $&edges edges on each data edge, decision changes $&risechanges rising, $&fallchanges falling"

* count outputs not at a rail more than 5 ps from the decision
let m = 0
let unclean = 0
while m < edges
  let index = floor((tclk0 + 2*m*period + 1n)/gridstep + 0.5)
  if abs(rise0 + m*1p - offset) > 5p
    if abs(tran2.qgrid[index] - half) < 0.4*vs
      let unclean = unclean + 1
    end
  end
  let index = floor((tclk0 + (2*m + 1)*period + 1n)/gridstep + 0.5)
  if abs(fall0 + m*1p - offsetfall) > 5p
    if abs(tran2.qgrid[index] - half) < 0.4*vs
      let unclean = unclean + 1
    end
  end
  let m = m + 1
end
echo "unresolved outputs away from the decision: $&unclean"

* report
let offset = offset*1e12
let offsetfall = offsetfall*1e12
let clktoq = 1e12*tcqrise
if tcqfall > tcqrise
  let clktoq = 1e12*tcqfall
end
let resolves = 0
if unclean = 0
  if risechanges = 1
    if fallchanges = 1
      let resolves = 1
    end
  end
end
let power = -isupply*vs*1e6
let cclock = -qclock/vs*1e15
echo "sampler_offset_ps = $&offset"
echo "sampler_offset_fall_ps = $&offsetfall"
echo "sampler_clk_to_q_ps = $&clktoq"
echo "sampler_resolves = $&resolves"
echo "sampler_power_uw = $&power"
echo "sampler_cclk_ff = $&cclock"
.endc
.end
