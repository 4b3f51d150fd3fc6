vctrl window comparators on the filter's mid node
.options method=trap

* supplies, the window on its own source so its power can be read
vdut vdd 0 {vdd}

* Ramp a source through 13.5 kOhm of rppd into the loop filter's vctrl, so mid is driven
* as in the loop. Each threshold is crossed at 5 to 6 mV/us, up and then down.
vramp ramp 0 pwl(0 0.15 5u 0.15 45u 0.35 50u 0.82 90u 1.07 130u 0.82 135u 0.35 175u 0.15 180u 0.15)
xrsrc ramp vctrl 0 rppd w=1u l=52u b=0
xfilter vctrl mid 0 loop_filter
xdut mid low high vdd 0 vctrl_window

* logic inputs
xlowload low 0 cparasitic c=5f
xhighload high 0 cparasitic c=5f

* probe copy for the load on mid, its mid on a bench source and its own supply
vprobesup vddprobe 0 {vdd}
vprobe pmid 0 dc 0.6 ac 1
xprobe pmid plow phigh vddprobe 0 vctrl_window

.tran 10n 180u 0 10n

.control
echo "vctrl_window: 180 us ramp"
run
let vsup = v(vdd)[0]
let vmid = vsup/2

* read mid where each output crosses half the supply
meas tran tlowoff when v(low)=$&vmid fall=1 > /dev/null
meas tran thighon when v(high)=$&vmid rise=1 > /dev/null
meas tran thighoff when v(high)=$&vmid fall=1 > /dev/null
meas tran tlowon when v(low)=$&vmid rise=1 td=100u > /dev/null
meas tran lowoff find v(mid) at=$&tlowoff > /dev/null
meas tran highon find v(mid) at=$&thighon > /dev/null
meas tran highoff find v(mid) at=$&thighoff > /dev/null
meas tran lowon find v(mid) at=$&tlowon > /dev/null
let low_hyst_mv = 1000*(lowoff - lowon)
let high_hyst_mv = 1000*(highon - highoff)
echo "vctrl_window: low asserts at $&lowon V falling, releases at $&lowoff V rising"
echo "vctrl_window: high asserts at $&highon V rising, releases at $&highoff V falling"
echo "vctrl_window: up and down trips differ by $&low_hyst_mv mV low, $&high_hyst_mv mV high"

* check both outputs reach the rails away from the thresholds
meas tran lowrail find v(low) at=3u > /dev/null
meas tran lowzero find v(low) at=60u > /dev/null
meas tran highzero find v(high) at=60u > /dev/null
meas tran highrail find v(high) at=95u > /dev/null
echo "vctrl_window: low $&lowrail V at 0.15 V, $&lowzero V at 0.6 V; high $&highzero V at 0.6 V, $&highrail V at 1.07 V"

* average supply current over the whole ramp
meas tran idd avg i(vdut) from=5u to=175u > /dev/null
let power_uw = -idd*vsup*1e6
meas tran reflow find v(xdut.refl) at=60u > /dev/null
meas tran refhigh find v(xdut.refh) at=60u > /dev/null
echo "vctrl_window: divider taps $&reflow V and $&refhigh V"

* keep the figures before the dc and ac runs change the current plot
set supply = "$&vsup"
set lowtrip = "$&lowon"
set hightrip = "$&highon"
set power = "$&power_uw"

* mid pin current from 0 to vdd, the probe copy on a bench source
dc vprobe 0 $supply 0.005
let leak_na = vecmax(abs(i(vprobe)))*1e9
set leak = "$&leak_na"

* Step the mid pin capacitance at 1 MHz from 0 to vdd in 5 mV steps. The running values
* are shell variables because every ac run opens a new plot.
set cmax = 0
set vbias = 0
let steps = floor($supply/0.005) + 1
repeat $&steps
  alter vprobe dc = $vbias
  ac lin 1 1e6 1e6
  let cin = -1e15*imag(i(vprobe))/(2*pi*1e6)
  let cmaxnow = $cmax
  if cin gt cmaxnow
    set cmax = "$&cin"
    set cmaxbias = $vbias
  end
  let vnext = $vbias + 0.005
  set vbias = "$&vnext"
  destroy $curplot
end
echo "vctrl_window: largest mid capacitance at $cmaxbias V"

echo "window_low_trip_v = $lowtrip"
echo "window_high_trip_v = $hightrip"
echo "window_mid_load_ff = $cmax"
echo "window_mid_leak_na = $leak"
echo "window_power_uw = $power"
.endc
.end
