loop filter impedance
* drive vctrl with a 1 A ac current as the pump would
iac 0 vctrl dc 0 ac 1
rout vctrl 0 1g
xdut vctrl 0 loop_filter

.control
ac dec 50 1k 1g
let zk = mag(v(vctrl))/1e3
meas ac z1 find zk at=1e6 > /dev/null
meas ac z20 find zk at=20e6 > /dev/null
meas ac z100 find zk at=100e6 > /dev/null
echo "filter_z_1mhz_kohm = $&z1"
echo "filter_z_20mhz_kohm = $&z20"
echo "filter_z_100mhz_kohm = $&z100"
.endc
.end
