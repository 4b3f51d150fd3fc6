charge pump bench, currents held at vctrl, preset with the filter, net charge with the pfd
.options method=trap

* supplies, pump and pfd on their own sources for power
vdd vdd 0 {vdd}
vcp vddc 0 {vdd}
vpfd vddp 0 {vdd}

* 50 uA from the bias block into each pump diode
ib1 vdd ibias1 50u
ib2 vdd ibias2 50u
ib3 vdd ibias3 50u

* pump 1, static switch states, vctrl held by vvc
vup up1 0 0
vupb upb1 0 {vdd}
vdn dn1 0 0
vdnb dnb1 0 {vdd}
vpre pre1 0 0
vicp0 c01 0 0
vicp1 c11 0 {vdd}
vvc vc1 0 0.6
xcp1 up1 upb1 dn1 dnb1 vc1 pre1 c01 c11 ibias1 vddc 0 charge_pump

* pump 2, preset high into the loop filter
xcp2 0 vdd 0 vdd vc2 vdd 0 vdd ibias2 vdd 0 charge_pump
xlf2 vc2 0 loop_filter

* pump 3, real pfd pulses at zero phase error, vctrl held at 0.6 V
vref refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vfb fbs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rref refs ref 100
rfb fbs fb 100
xpfd ref fb up3 upb3 dn3 dnb3 err3 vddp 0 pfd
xcp3 up3 upb3 dn3 dnb3 vc3 0 0 vdd ibias3 vdd 0 charge_pump
vvc3 vc3 0 0.6
xcerr err3 0 cap_cmim w=4u l=4u

.control
set noaskquit

* quiescent power, both sources steered to dump, code 2
op
let vs = v(vdd)
set vsup = "$&vs"
let pwr = -1e3*i(vcp)*vs
echo "cp_power_mw = $&pwr"

* preset high into the loop filter
let vpre = v(vc2)
echo "cp_preset_v = $&vpre"

* idle current into vctrl with both sources on dump and preset low
alter vvc dc = 0.3
op
let ileak = 1e9*i(vvc)
echo "cp_idle_na_v300 = $&ileak"
alter vvc dc = 0.9
op
let ileak = 1e9*i(vvc)
echo "cp_idle_na_v900 = $&ileak"

* up alone and dn alone at five vctrl points, code 2
set mismax = 0
foreach v 0.3 0.45 0.6 0.75 0.9
  alter vvc dc = $v
  alter vup dc = $vsup
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vsup
  op
  let iup = 1e6*i(vvc)
  set iup = "$&iup"
  alter vup dc = 0
  alter vupb dc = $vsup
  alter vdn dc = $vsup
  alter vdnb dc = 0
  op
  let idn = -1e6*i(vvc)
  set idn = "$&idn"
  let mis = 200*abs($iup - $idn)/($iup + $idn)
  let mv = 1000*$v
  echo "cp_iup_ua_v$&mv = $iup"
  echo "cp_idn_ua_v$&mv = $idn"
  if mis gt $mismax
    set mismax = "$&mis"
  end
end
echo "cp_mismatch_max_pct = $mismax"

* pump current for each code at 0.6 V, mean of up and dn
alter vvc dc = 0.6
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vup dc = $vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vsup
op
let iup = 1e6*i(vvc)
set iup = "$&iup"
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
op
let idn = -1e6*i(vvc)
set idn = "$&idn"
let icp = ($iup + $idn)/2
echo "code 0 gives up $iup uA and dn $idn uA"
echo "cp_icp_code0_ua = $&icp"

alter vicp0 dc = $vsup
alter vicp1 dc = 0
alter vup dc = $vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vsup
op
let iup = 1e6*i(vvc)
set iup = "$&iup"
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
op
let idn = -1e6*i(vvc)
set idn = "$&idn"
let icp = ($iup + $idn)/2
echo "code 1 gives up $iup uA and dn $idn uA"
echo "cp_icp_code1_ua = $&icp"

alter vicp0 dc = 0
alter vicp1 dc = $vsup
alter vup dc = $vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vsup
op
let iup = 1e6*i(vvc)
set iup = "$&iup"
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
op
let idn = -1e6*i(vvc)
set idn = "$&idn"
let icp = ($iup + $idn)/2
echo "code 2 gives up $iup uA and dn $idn uA"
echo "cp_icp_code2_ua = $&icp"

alter vicp0 dc = $vsup
alter vicp1 dc = $vsup
alter vup dc = $vsup
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vsup
op
let iup = 1e6*i(vvc)
set iup = "$&iup"
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
op
let idn = -1e6*i(vvc)
set idn = "$&idn"
let icp = ($iup + $idn)/2
echo "code 3 gives up $iup uA and dn $idn uA"
echo "cp_icp_code3_ua = $&icp"

* net charge per reference cycle at zero phase error
alter vicp0 dc = 0
alter vicp1 dc = $vsup
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = 0
alter vdnb dc = $vsup
tran 5p 40n
meas tran qnet integ i(vvc3) from=25n to=35n
let qfc = 1e15*qnet
echo "cp_net_charge_fc = $&qfc"
rusage totcputime
.endc
.end
