quadrature divide-by-two driven from a 3.2 GHz tank
.options method=trap
.param fin=3.2g

* supplies, one source for div2 so its current can be read
vdut vdd 0 {vdd}
vsup vdd_aux 0 {vdd}
ibias2 vdd_aux ibias2 dc 50u
ibias16 vdd_aux ibias16 dc 50u

* tank, 0.4 V per side around 0.9 V, through 100 Ohm
vtp tp 0 sin(0.9 0.4 {fin} 0 0 0)
vtn tn 0 sin(0.9 0.4 {fin} 0 0 180)
rtp tp inp 100
rtn tn inn 100

xdut inp inn ip in qp qn ibias2 vdd 0 div2

* interpolator inputs, 500 fF each
xcip ip 0 cap_cmim w=18.2u l=18.2u
xcin in 0 cap_cmim w=18.2u l=18.2u
xcqp qp 0 cap_cmim w=18.2u l=18.2u
xcqn qn 0 cap_cmim w=18.2u l=18.2u

* feedback divider on I
xdiv16 ip in 0 fb tap200 ibias16 vdd_aux 0 div16
cfb fb 0 10f
ctap tap200 0 10f

* load fixture, div16 input against the Q dummy at 1.6 GHz
vfp fp 0 sin(0.9 0.25 1.6g 0 0 0)
vfn fn 0 sin(0.9 0.25 1.6g 0 0 180)
vmeasi fp loadip 0
vmeasq fp loadqp 0
vfix16 fn loadin 0
vfixq fn loadqn 0
ibfix vdd_aux ibfix dc 50u
xfix16 loadip loadin 0 fbfix tapfix ibfix vdd_aux 0 div16
xbias nbfix nbfix 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibfixq vdd_aux nbfix dc 50u
xfixq1 slaven slavep dummyp dummyn loadqp loadqn nbfix vdd_aux 0 div2_dummy_latch
xfixq2 dummyp dummyn slavep slaven loadqn loadqp nbfix vdd_aux 0 div2_dummy_latch

* start every CML loop out of its balanced state
.ic v(xdut.coreip)=1.1 v(xdut.corein)=0.8 v(xdiv16.p800)=1.1 v(xdiv16.n800)=0.9 v(xdut.dummyp)=1.1 v(xdut.dummyn)=0.9
.ic v(xfix16.p800)=1.1 v(xfix16.n800)=0.9 v(dummyp)=1.1 v(dummyn)=0.9

.control
echo "div2: 3.2 GHz run"
tran 5p 20n 0 5p
let vsup = v(vdd)[0]
let di = v(ip)-v(in)
let dq = v(qp)-v(qn)

* measure the output period over 16 cycles after 6 ns
meas tran tfirst when di=0 rise=1 td=6n > /dev/null
let tlast_from = tfirst + 0.1n
meas tran tlast when di=0 rise=16 td=$&tlast_from > /dev/null
let period = (tlast-tfirst)/16
let fout_ghz = 1/period/1e9

* average the I to Q lag over rising and falling edges
let lagsum = 0
let count = 0
let tnext = tfirst - 10p
while count < 16
  meas tran tirise when di=0 rise=1 td=$&tnext > /dev/null
  meas tran tqrise when dq=0 rise=1 td=$&tirise > /dev/null
  meas tran tifall when di=0 fall=1 td=$&tirise > /dev/null
  meas tran tqfall when dq=0 fall=1 td=$&tifall > /dev/null
  let lagsum = lagsum + tqrise - tirise + tqfall - tifall
  let count = count + 1
  let tnext = tifall + 10p
end
let quad_err = lagsum/(2*count)/period*360 - 90

* find levels, swing and common mode over the same window
meas tran dimax max di from=$&tfirst to=$&tlast > /dev/null
meas tran dimin min di from=$&tfirst to=$&tlast > /dev/null
meas tran dqmax max dq from=$&tfirst to=$&tlast > /dev/null
meas tran dqmin min dq from=$&tfirst to=$&tlast > /dev/null
meas tran ipmax max v(ip) from=$&tfirst to=$&tlast > /dev/null
meas tran ipmin min v(ip) from=$&tfirst to=$&tlast > /dev/null
meas tran inmax max v(in) from=$&tfirst to=$&tlast > /dev/null
meas tran inmin min v(in) from=$&tfirst to=$&tlast > /dev/null
meas tran qpmax max v(qp) from=$&tfirst to=$&tlast > /dev/null
meas tran qpmin min v(qp) from=$&tfirst to=$&tlast > /dev/null
meas tran qnmax max v(qn) from=$&tfirst to=$&tlast > /dev/null
meas tran qnmin min v(qn) from=$&tfirst to=$&tlast > /dev/null
let sides = vector(4)
let sides[0] = ipmax-ipmin
let sides[1] = inmax-inmin
let sides[2] = qpmax-qpmin
let sides[3] = qnmax-qnmin
let swing = vecmin(sides)
let outsum = v(ip)+v(in)+v(qp)+v(qn)
meas tran cm4 avg outsum from=$&tfirst to=$&tlast > /dev/null
let cm = cm4/4

* take the shortest 10-90 % differential edge of I and Q
let i10 = dimin + 0.1*(dimax-dimin)
let i90 = dimin + 0.9*(dimax-dimin)
let q10 = dqmin + 0.1*(dqmax-dqmin)
let q90 = dqmin + 0.9*(dqmax-dqmin)
let tearly = tfirst - period/4
meas tran irise trig di val=$&i10 rise=1 td=$&tearly targ di val=$&i90 rise=1 td=$&tfirst > /dev/null
meas tran ifall trig di val=$&i90 fall=1 td=$&tfirst targ di val=$&i10 fall=1 td=$&tfirst > /dev/null
meas tran qrise trig dq val=$&q10 rise=1 td=$&tfirst targ dq val=$&q90 rise=1 td=$&tfirst > /dev/null
meas tran qfall trig dq val=$&q90 fall=1 td=$&tfirst targ dq val=$&q10 fall=1 td=$&tfirst > /dev/null
let edges = vector(4)
let edges[0] = irise
let edges[1] = ifall
let edges[2] = qrise
let edges[3] = qfall
let edge_ps = vecmin(edges)*1e12

* read the div2 supply, dummy included
meas tran idd avg i(vdut) from=$&tfirst to=$&tlast > /dev/null
let power_mw = -idd*vsup*1000

* get the load capacitance from the fixture current at 1.6 GHz
let phase = 2*pi*1.6e9*time
let qi = i(vmeasi)*cos(phase)
let qq = i(vmeasq)*cos(phase)
meas tran chargei integ qi from=10n to=20n > /dev/null
meas tran chargeq integ qq from=10n to=20n > /dev/null
let load_i_ff = 2*chargei/(0.25*2*pi*1.6e9*10n)*1e15
let load_q_ff = 2*chargeq/(0.25*2*pi*1.6e9*10n)*1e15

* get the tank load from the fundamental of the current into inp
let wt = 2*pi*3.2e9*time
let itank = (v(tp)-v(inp))/100
let ic = itank*cos(wt)
let is = itank*sin(wt)
let vc = v(inp)*cos(wt)
let vs = v(inp)*sin(wt)
meas tran cic integ ic from=10n to=20n > /dev/null
meas tran cis integ is from=10n to=20n > /dev/null
meas tran cvc integ vc from=10n to=20n > /dev/null
meas tran cvs integ vs from=10n to=20n > /dev/null
let tank_ff = (cic*cvs-cis*cvc)/(cvc^2+cvs^2)/(2*pi*3.2e9)*1e15

echo "div2_quadrature_error_deg = $&quad_err"
echo "div2_edge_10_90_ps = $&edge_ps"
echo "div2_swing_v = $&swing"
echo "div2_cm_v = $&cm"
echo "div2_load_i_ff = $&load_i_ff"
echo "div2_load_q_ff = $&load_q_ff"
echo "div2_power_mw = $&power_mw"
echo "div2_fout_ghz = $&fout_ghz"
echo "div2_tank_load_ff = $&tank_ff"

* check division at both ends of the band
set fmax_ok = 1
foreach fcheck 3.12e9 3.5e9
  alterparam fin=$fcheck
  reset
  echo "div2: $fcheck Hz run"
  tran 5p 12n 0 5p
  let di = v(ip)-v(in)
  meas tran tstart when di=0 rise=1 td=6n > /dev/null
  let tstop_from = tstart + 0.1n
  meas tran tstop when di=0 rise=8 td=$&tstop_from > /dev/null
  let ratio = $fcheck*(tstop-tstart)/8
  echo "input $fcheck Hz, ratio $&ratio"
  if abs(ratio-2) > 0.004
    set fmax_ok = 0
  end
end
echo "div2_fmax_ok = $fmax_ok"
.endc
.end
