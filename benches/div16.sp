divide-by-16 feedback divider at 1.6 GHz, with reset and release
.options method=trap

* supplies, one source for the divider so its current can be read
vdut vdd 0 {vdd}
vsup vdd_bias 0 {vdd}
ibias vdd_bias ibias dc 50u

* div2 I outputs, 0.5 Vpp per side around 0.9 V, through 100 Ohm
vsp sp 0 sin(0.9 0.25 1.6g 0 0 0)
vsn sn 0 sin(0.9 0.25 1.6g 0 0 180)
rsp sp ip 100
rsn sn in 100

* Reset from a logic output with 50 ps edges through 1 kOhm. It is released at 8 ns, then
* asserted for 6 ns and released sixteen more times, 12.75 ns apart, each release 78.125 ps
* later against the 800 MHz clock than the one before, to cover one prescaler period.
vrst rstsrc 0 pwl(0n {vdd} 7.975n {vdd} 8.025n 0 49.975n 0 50.025n {vdd} 55.975n {vdd}
+ 56.025n 0 68.80312n 0 68.85312n {vdd} 74.80312n {vdd} 74.85312n 0 87.63125n 0
+ 87.68125n {vdd} 93.63125n {vdd} 93.68125n 0 106.4594n 0 106.5094n {vdd} 112.4594n {vdd}
+ 112.5094n 0 125.2875n 0 125.3375n {vdd} 131.2875n {vdd} 131.3375n 0 144.1156n 0
+ 144.1656n {vdd} 150.1156n {vdd} 150.1656n 0 162.9437n 0 162.9937n {vdd} 168.9437n {vdd}
+ 168.9937n 0 181.7719n 0 181.8219n {vdd} 187.7719n {vdd} 187.8219n 0 200.6n 0
+ 200.65n {vdd} 206.6n {vdd} 206.65n 0 219.4281n 0 219.4781n {vdd} 225.4281n {vdd}
+ 225.4781n 0 238.2562n 0 238.3063n {vdd} 244.2562n {vdd} 244.3063n 0 257.0844n 0
+ 257.1344n {vdd} 263.0844n {vdd} 263.1344n 0 275.9125n 0 275.9625n {vdd} 281.9125n {vdd}
+ 281.9625n 0 294.7406n 0 294.7906n {vdd} 300.7406n {vdd} 300.7906n 0 313.5687n 0
+ 313.6187n {vdd} 319.5687n {vdd} 319.6187n 0 332.3969n 0 332.4469n {vdd} 338.3969n {vdd}
+ 338.4469n 0)
rrst rstsrc rst 1k

xdut ip in rst fb tap200 ibias vdd 0 div16

* PFD and counter inputs
cfb fb 0 10f
ctap tap200 0 10f

* start the prescaler out of its balanced state
.ic v(xdut.p800)=1.1 v(xdut.n800)=0.9

.tran 5p 351.422n 0 5p

.control
echo "div16: 1.6 GHz run with seventeen releases"
run
let vsup = v(vdd)[0]
let vmid = vsup/2
let v10 = vsup/10
let v90 = vsup*9/10

* measure the output frequencies in the free run after the first release
meas tran tfb1 when v(fb)=$&vmid rise=1 td=18n > /dev/null
meas tran tfb2 when v(fb)=$&vmid rise=3 td=18n > /dev/null
meas tran ttap1 when v(tap200)=$&vmid rise=1 td=18n > /dev/null
meas tran ttap2 when v(tap200)=$&vmid rise=5 td=18n > /dev/null
let fb_mhz = 2/(tfb2-tfb1)/1e6
let tap_mhz = 4/(ttap2-ttap1)/1e6

* sample fb a quarter period after its rising edge and half a period later
let tquarter = tfb1 + 2.5n
let tthree = tfb1 + 7.5n
meas tran fbhigh find v(fb) at=$&tquarter > /dev/null
meas tran fblow find v(fb) at=$&tthree > /dev/null

* measure the fb rise time
let tfbstart = tfb1 - 1n
meas tran fbrise trig v(fb) val=$&v10 rise=1 td=$&tfbstart targ v(fb) val=$&v90 rise=1 td=$&tfbstart > /dev/null

* read the supply over two fb periods
meas tran idd avg i(vdut) from=$&tfb1 to=$&tfb2 > /dev/null
let power_mw = -idd*vsup*1000

* walk back from the fb edge to the input edge that caused it
let dpre = v(xdut.p800)-v(xdut.n800)
let din = v(ip)-v(in)
let start200 = tfb1 - 5n
meas tran t200 when v(xdut.ck200)=$&vmid rise=1 td=$&start200 > /dev/null
let start400 = t200 - 2.5n
meas tran t400 when v(xdut.ck400)=$&vmid rise=1 td=$&start400 > /dev/null
let start800 = t400 - 1.25n
meas tran t800 when v(xdut.ck800)=$&vmid rise=1 td=$&start800 > /dev/null
let startpre = t800 - 1.25n
meas tran tpre when dpre=0 rise=1 td=$&startpre > /dev/null
let startin = tpre - 0.625n
meas tran tin when din=0 rise=1 td=$&startin > /dev/null
let delay_ps = (tfb1-tin)*1e12
let rise_ps = fbrise*1e12

* time each release to the first fb rise, and check the second rise comes 10 ns later
* Check fb and tap200 in each reset from 2 ns after it is asserted, which leaves the
* divider one 800 MHz period to settle.
let release_ps = vector(17)
let period_err_ps = vector(17)
let holds = 1
let hold_limit = v10
let k = 1
while k le 17
  meas tran trel when v(rst)=$&vmid fall=$&k > /dev/null
  meas tran tfirst when v(fb)=$&vmid rise=1 td=$&trel > /dev/null
  meas tran tsecond when v(fb)=$&vmid rise=2 td=$&trel > /dev/null
  let release_ps[k-1] = (tfirst - trel)*1e12
  let period_err_ps[k-1] = abs(tsecond - tfirst - 10n)*1e12
  if k eq 1
    let tassert = 0
  else
    let kprev = k - 1
    meas tran tassert when v(rst)=$&vmid rise=$&kprev > /dev/null
  end
  let thold = tassert + 2n
  meas tran fbpeak max v(fb) from=$&thold to=$&trel > /dev/null
  meas tran tappeak max v(tap200) from=$&thold to=$&trel > /dev/null
  if (fbpeak gt hold_limit) or (tappeak gt hold_limit)
    let holds = 0
  end
  let this_ps = release_ps[k-1]
  let this_err = period_err_ps[k-1]
  echo "div16: release $&k at $&trel s, first fb rise after $&this_ps ps, first period off by $&this_err ps"
  let k = k + 1
end
let release_worst_ps = vecmax(release_ps)
let release_best_ps = vecmin(release_ps)
let period_worst_ps = vecmax(period_err_ps)
echo "div16: first fb rise from $&release_best_ps to $&release_worst_ps ps after release"

echo "div16_fb_mhz = $&fb_mhz"
echo "div16_tap200_mhz = $&tap_mhz"
echo "div16_fb_high_v = $&fbhigh"
echo "div16_fb_low_v = $&fblow"
echo "div16_fb_rise_ps = $&rise_ps"
echo "div16_power_mw = $&power_mw"
echo "div16_delay_ps = $&delay_ps"
echo "div16_release_to_fb_ps = $&release_worst_ps"
echo "div16_reset_holds = $&holds"
echo "div16_release_period_err_ps = $&period_worst_ps"
.endc
.end
