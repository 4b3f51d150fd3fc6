divide-by-16 feedback divider at 1.6 GHz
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

xdut ip in fb tap200 ibias vdd 0 div16

* PFD and counter inputs
cfb fb 0 10f
ctap tap200 0 10f

* start the prescaler out of its balanced state
.ic v(xdut.p800)=1.1 v(xdut.n800)=0.9

.tran 5p 62n 0 5p

.control
echo "div16: 1.6 GHz run"
run
let vsup = v(vdd)[0]
let vmid = vsup/2
let v10 = vsup/10
let v90 = vsup*9/10

* measure the output frequencies
meas tran tfb1 when v(fb)=$&vmid rise=3
meas tran tfb2 when v(fb)=$&vmid rise=5
meas tran ttap1 when v(tap200)=$&vmid rise=5
meas tran ttap2 when v(tap200)=$&vmid rise=9
let fb_mhz = 2/(tfb2-tfb1)/1e6
let tap_mhz = 4/(ttap2-ttap1)/1e6

* sample fb a quarter period after its rising edge and half a period later
let tquarter = tfb1 + 2.5n
let tthree = tfb1 + 7.5n
meas tran fbhigh find v(fb) at=$&tquarter
meas tran fblow find v(fb) at=$&tthree

* measure the fb rise time
meas tran fbrise trig v(fb) val=$&v10 rise=3 targ v(fb) val=$&v90 rise=3

* read the supply over two fb periods
meas tran idd avg i(vdut) from=$&tfb1 to=$&tfb2
let power_mw = -idd*vsup*1000

* walk back from the fb edge to the input edge that caused it
let dpre = v(xdut.p800)-v(xdut.n800)
let din = v(ip)-v(in)
let start200 = tfb1 - 5n
meas tran t200 when v(xdut.ck200)=$&vmid rise=1 td=$&start200
let start400 = t200 - 2.5n
meas tran t400 when v(xdut.ck400)=$&vmid rise=1 td=$&start400
let start800 = t400 - 1.25n
meas tran t800 when v(xdut.ck800)=$&vmid rise=1 td=$&start800
let startpre = t800 - 1.25n
meas tran tpre when dpre=0 rise=1 td=$&startpre
let startin = tpre - 0.625n
meas tran tin when din=0 rise=1 td=$&startin
let delay_ps = (tfb1-tin)*1e12
let rise_ps = fbrise*1e12

echo "div16_fb_mhz = $&fb_mhz"
echo "div16_tap200_mhz = $&tap_mhz"
echo "div16_fb_high_v = $&fbhigh"
echo "div16_fb_low_v = $&fblow"
echo "div16_fb_rise_ps = $&rise_ps"
echo "div16_power_mw = $&power_mw"
echo "div16_delay_ps = $&delay_ps"
.endc
.end
