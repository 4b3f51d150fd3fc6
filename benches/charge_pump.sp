charge pump bench, currents held at vctrl, preset with the filter, net charge with the pfd
.options method=trap

* supplies, pump and pfd on their own sources for power
* The pfd stays unpowered in the DC analyses and comes up 3 ns before the first clock edges.
* With both clocks low its flops have no unique state, and at ss, 1.14 V, -40 C gmin stepping
* stalls between those states, so every operating point of the deck failed.
vdd vdd 0 {vdd}
vcp vddc 0 {vdd}
vpfd vddp 0 dc 0 pwl(0 0 1n 0 2n {vdd})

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
xlf2 vc2 mid2 0 loop_filter

* pump 3, real pfd pulses at zero phase error, vctrl held at 0.6 V
vref refs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vfb fbs 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rref refs ref 100
rfb fbs fb 100
xpfd ref fb up3 upb3 dn3 dnb3 err3 vddp 0 pfd
xcp3 up3p upb3p dn3p dnb3p vc3 0 0 vdd ibias3 vdd 0 charge_pump

* hold pump 3 with both sources on dump until the pfd is up, then hand it to the pfd at 3 ns
vhold hold 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vpass pass 0 pwl(0 0 3n 0 3.1n {vdd})
shup up3p 0 hold 0 handover
shupb upb3p vdd hold 0 handover
shdn dn3p 0 hold 0 handover
shdnb dnb3p vdd hold 0 handover
spup up3 up3p pass 0 handover
spupb upb3 upb3p pass 0 handover
spdn dn3 dn3p pass 0 handover
spdnb dnb3 dnb3p pass 0 handover
.model handover sw vt={vdd/2} vh=0 ron=1 roff=1e12
vvc3 vc3 0 0.6
xcerr err3 0 cap_cmim w=4u l=4u

.control
set noaskquit

* vectors made before the first analysis stay visible after later ones
let vs = 0
let pwr = 0
let vpre = 0
let vtop = 0
let code = 0
let b0 = 0
let b1 = 0
let k = 0
let mv = 0
let vc = 0
let judged = 0
let printed = 0
let iup = 0
let idn = 0
let idle = 0
let icp = 0
let mis = 0
let iups = vector(8)
let idns = vector(8)
let idles = vector(7)

* quiescent power, both sources steered to dump, code 2
op
let vs = v(vdd)
set vsup = "$&vs"
let pwr = -1e3*i(vcp)*vs
echo "cp_power_mw = $&pwr"

* preset high into the loop filter
let vpre = v(vc2)
echo "cp_preset_v = $&vpre"

* up alone, dn alone and idle at vctrl 0.3 to 0.9 V for every code
* Each state is one DC sweep of vctrl, because every fresh operating point here needs gmin
* stepping. The mismatch is judged up to 0.3 V below the supply, the up source's compliance, so
* the 0.84 V top at 1.14 V gets its own operating points and prints no current.
let vtop = vs - 0.3
if vtop gt 0.9
  let vtop = 0.9
end
set mismax = 0
let code = 0
while code < 4
  let b0 = (code - 2*floor(code/2))*vs
  let b1 = floor(code/2)*vs
  alter vicp0 dc = $&b0
  alter vicp1 dc = $&b1
  set cs = "$&code"

  * up alone
  alter vup dc = $vsup
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vsup
  dc vvc 0.3 0.9 0.1
  let k = 0
  while k < 7
    let iups[k] = 1e6*i(vvc)[k]
    let k = k + 1
  end

  * dn alone
  alter vup dc = 0
  alter vupb dc = $vsup
  alter vdn dc = $vsup
  alter vdnb dc = 0
  dc vvc 0.3 0.9 0.1
  let k = 0
  while k < 7
    let idns[k] = -1e6*i(vvc)[k]
    let k = k + 1
  end

  * both on dump, code 2
  if code = 2
    alter vdn dc = 0
    alter vdnb dc = $vsup
    dc vvc 0.3 0.9 0.1
    let k = 0
    while k < 7
      let idles[k] = 1e9*i(vvc)[k]
      let k = k + 1
    end
  end
  destroy all

  * the top point below 0.9 V at a low supply
  if vtop lt 0.899
    alter vvc dc = $&vtop
    alter vup dc = $vsup
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $vsup
    op
    let iups[7] = 1e6*i(vvc)
    alter vup dc = 0
    alter vupb dc = $vsup
    alter vdn dc = $vsup
    alter vdnb dc = 0
    op
    let idns[7] = -1e6*i(vvc)
    destroy all
  end

  let k = 0
  while k < 8
    let mv = 300 + 100*k
    if k = 7
      let mv = 1000*vtop
    end
    let vc = mv/1000
    let judged = vc le vtop + 1e-6
    let printed = k lt 7
    if k = 7
      if vtop gt 0.899
        let judged = 0
      end
    end
    if printed + judged gt 0
      set ms = "$&mv"
      let iup = iups[k]
      let idn = idns[k]
      set iup = "$&iup"
      set idn = "$&idn"
      if printed
        echo "cp_iup_ua_c{$cs}_v{$ms} = $iup"
        echo "cp_idn_ua_c{$cs}_v{$ms} = $idn"
        if code = 2
          let idle = idles[k]
          echo "cp_idle_na_v{$ms} = $&idle"
        end
      end
      if mv = 600
        let icp = ($iup + $idn)/2
        set icp = "$&icp"
      end
      if judged
        let mis = 200*abs($iup - $idn)/($iup + $idn)
        echo "code $cs at $ms mV: up $iup uA, dn $idn uA, mismatch $&mis %"
        if mis gt $mismax
          set mismax = "$&mis"
        end
      end
    end
    let k = k + 1
  end
  echo "cp_icp_code{$cs}_ua = $icp"
  let code = code + 1
end
echo "cp_mismatch_max_pct = $mismax"

* net charge per reference cycle at zero phase error, code 2
alter vicp0 dc = 0
alter vicp1 dc = $vsup
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = 0
alter vdnb dc = $vsup
tran 5p 36n
meas tran qnet integ i(vvc3) from=25n to=35n > /dev/null
let qfc = 1e15*qnet
echo "cp_net_charge_fc = $&qfc"
rusage totcputime
.endc
.end
