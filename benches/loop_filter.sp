loop filter impedance and fitted values
* drive vctrl with a 1 A ac current as the pump would
iac 0 vctrl dc 0 ac 1
rout vctrl 0 1g
xdut vctrl mid 0 loop_filter

.control
echo "loop_filter: ac run"
ac dec 50 1k 1g
let zk = mag(v(vctrl))/1e3
meas ac z1 find zk at=1e6 > /dev/null
meas ac z20 find zk at=20e6 > /dev/null
meas ac z100 find zk at=100e6 > /dev/null

* remove the bench's dc path from the admittance
let yf = 1/v(vctrl) - 1/1e9
let w = 2*pi*frequency

* read C1 + C2 at 1 kHz and C2 at 100 MHz (points 0 and 250 of the sweep)
let ctotal = imag(yf[0])/w[0]
let c2fit = imag(yf[250])/w[250]

* split the series branch at 1 MHz (point 150), then correct C2 for the branch's residue
let branch = 1/(yf[150] - j(w[150]*c2fit))
let r1fit = real(branch)
let c1fit = -1/(w[150]*imag(branch))
let residue = imag(1/(r1fit + 1/(j(w[250]*c1fit))))/w[250]
let c2fit = c2fit - residue
let branch = 1/(yf[150] - j(w[150]*c2fit))
let r1fit = real(branch)
let c1fit = -1/(w[150]*imag(branch))

* check the fit against the low-frequency capacitance
let c_err_pct = 100*((c1fit + c2fit)/ctotal - 1)
echo "loop_filter: fit checked against 1 kHz, C1 + C2 off by $&c_err_pct %"

let r1_kohm = r1fit/1e3
let c1_pf = c1fit*1e12
let c2_pf = c2fit*1e12
echo "filter_z_1mhz_kohm = $&z1"
echo "filter_z_20mhz_kohm = $&z20"
echo "filter_z_100mhz_kohm = $&z100"
echo "filter_r1_kohm = $&r1_kohm"
echo "filter_c1_pf = $&c1_pf"
echo "filter_c2_pf = $&c2_pf"
.endc
.end
