bias testbench
.options method=trap

* supply ramp, en tied to the supply
vsr vr 0 pwl(0 0 0.1u 0 1.1u {vdd})
xramp vr r1 r2 r3 r4 vr 0 bias
vr1 r1 lr1 0
vr2 r2 lr2 0
vr3 r3 lr3 0
vr4 r4 lr4 0
xlr1 lr1 lr1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlr2 lr2 lr2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlr3 lr3 lr3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlr4 lr4 lr4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable on at 2 us, off at 5 us, on again at 7 us
vse ve 0 {vdd}
ven ens 0 pwl(0 0 2u 0 2.01u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd})
rens ens en 100
xen en e1 e2 e3 e4 ve 0 bias
ve1 e1 le1 0
ve2 e2 le2 0
ve3 e3 le3 0
ve4 e4 le4 0
xle1 le1 le1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xle2 le2 le2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xle3 le3 le3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xle4 le4 le4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steady copy for the DC sweeps, cp output forced by vpin
vsd vd 0 {vdd}
xdc vd pin d2 d3 d4 vd 0 bias
vpin pin 0 0.6
xld2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
echo "progress: transient"
tran 2n 10u

* final values
meas tran vbg avg v(xramp.vbg) from=9.5u to=10u > /dev/null
meas tran icp avg i(vr1) from=9.5u to=10u > /dev/null
meas tran ivco avg i(vr2) from=9.5u to=10u > /dev/null
meas tran idiv2 avg i(vr3) from=9.5u to=10u > /dev/null
meas tran idiv16 avg i(vr4) from=9.5u to=10u > /dev/null
meas tran pin avg v(r1) from=9.5u to=10u > /dev/null
meas tran isupply avg i(vsr) from=9.5u to=10u > /dev/null
meas tran vsupply avg v(vr) from=9.5u to=10u > /dev/null
let bias_vbg_v = vbg
let bias_i_cp_ua = icp * 1e6
let bias_i_vco_ua = ivco * 1e6
let bias_i_div2_ua = idiv2 * 1e6
let bias_i_div16_ua = idiv16 * 1e6
let bias_pin_cp_v = pin
let bias_power_mw = -isupply * vsupply * 1e3

* settling after the supply ramp, last time any output is outside 5 %
let tvdd = 0.1u + 1u * 1.08 / vsupply
let bad1 = abs(i(vr1) / icp - 1) gt 0.05
let bad2 = abs(i(vr2) / ivco - 1) gt 0.05
let bad3 = abs(i(vr3) / idiv2 - 1) gt 0.05
let bad4 = abs(i(vr4) / idiv16 - 1) gt 0.05
let tlast = vecmax(time * (bad1 or bad2 or bad3 or bad4))
let bias_startup_us = (tlast - tvdd) * 1e6

* settling after the second enable
meas tran ecp avg i(ve1) from=9.5u to=10u > /dev/null
meas tran evco avg i(ve2) from=9.5u to=10u > /dev/null
meas tran ediv2 avg i(ve3) from=9.5u to=10u > /dev/null
meas tran ediv16 avg i(ve4) from=9.5u to=10u > /dev/null
let late = time gt 7u
let ebad1 = abs(i(ve1) / ecp - 1) gt 0.05
let ebad2 = abs(i(ve2) / evco - 1) gt 0.05
let ebad3 = abs(i(ve3) / ediv2 - 1) gt 0.05
let ebad4 = abs(i(ve4) / ediv16 - 1) gt 0.05
let elast = vecmax(time * late * (ebad1 or ebad2 or ebad3 or ebad4))
let bias_enable_us = (elast - 7.005u) * 1e6

* off currents, averaged because trap rings on the unloaded output nodes
meas tran ioff1 avg i(ve1) from=6u to=7u > /dev/null
meas tran ioff2 avg i(ve2) from=6u to=7u > /dev/null
meas tran ioff3 avg i(ve3) from=6u to=7u > /dev/null
meas tran ioff4 avg i(ve4) from=6u to=7u > /dev/null
meas tran isoff avg i(vse) from=6u to=7u > /dev/null
let bias_off_ua = (ioff1 + ioff2 + ioff3 + ioff4) * 1e6
let bias_off_supply_ua = -isoff * 1e6

* overshoot after each start
meas tran peak1 max i(vr1) from=1.1u to=10u > /dev/null
meas tran peak2 max i(ve1) from=7u to=10u > /dev/null
let bias_overshoot_pct = (peak1 / icp - 1) * 100
let bias_enable_overshoot_pct = (peak2 / ecp - 1) * 100

* start-up check, all outputs within 10 % of final 2 us after each start
meas tran c1 avg i(vr1) from=3.05u to=3.1u > /dev/null
meas tran c2 avg i(vr2) from=3.05u to=3.1u > /dev/null
meas tran c3 avg i(vr3) from=3.05u to=3.1u > /dev/null
meas tran c4 avg i(vr4) from=3.05u to=3.1u > /dev/null
meas tran f1 avg i(ve1) from=4.85u to=4.9u > /dev/null
meas tran f2 avg i(ve2) from=4.85u to=4.9u > /dev/null
meas tran f3 avg i(ve3) from=4.85u to=4.9u > /dev/null
meas tran f4 avg i(ve4) from=4.85u to=4.9u > /dev/null
meas tran g1 avg i(ve1) from=8.95u to=9u > /dev/null
meas tran g2 avg i(ve2) from=8.95u to=9u > /dev/null
meas tran g3 avg i(ve3) from=8.95u to=9u > /dev/null
meas tran g4 avg i(ve4) from=8.95u to=9u > /dev/null
let okr = (abs(c1 / icp - 1) lt 0.1) and (abs(c2 / ivco - 1) lt 0.1) and (abs(c3 / idiv2 - 1) lt 0.1) and (abs(c4 / idiv16 - 1) lt 0.1)
let oke = (abs(f1 / ecp - 1) lt 0.1) and (abs(f2 / evco - 1) lt 0.1) and (abs(f3 / ediv2 - 1) lt 0.1) and (abs(f4 / ediv16 - 1) lt 0.1)
let okg = (abs(g1 / ecp - 1) lt 0.1) and (abs(g2 / evco - 1) lt 0.1) and (abs(g3 / ediv2 - 1) lt 0.1) and (abs(g4 / ediv16 - 1) lt 0.1)
let oklevel = (icp gt 25u) and (icp lt 75u) and (ecp gt 25u) and (ecp lt 75u)
let bias_startup_ok = okr and oke and okg and oklevel and (abs(bias_off_ua) lt 1)

echo "bias_vbg_v = $&bias_vbg_v"
echo "bias_i_cp_ua = $&bias_i_cp_ua"
echo "bias_i_vco_ua = $&bias_i_vco_ua"
echo "bias_i_div2_ua = $&bias_i_div2_ua"
echo "bias_i_div16_ua = $&bias_i_div16_ua"
echo "bias_pin_cp_v = $&bias_pin_cp_v"
echo "bias_startup_ok = $&bias_startup_ok"
echo "bias_startup_us = $&bias_startup_us"
echo "bias_enable_us = $&bias_enable_us"
echo "bias_overshoot_pct = $&bias_overshoot_pct"
echo "bias_enable_overshoot_pct = $&bias_enable_overshoot_pct"
echo "bias_off_ua = $&bias_off_ua"
echo "bias_off_supply_ua = $&bias_off_supply_ua"
echo "bias_power_mw = $&bias_power_mw"

* Reset before every DC sweep. Without it the sweep after the transient settled in a
* state where the current through R1 did not reach the diode.
echo "progress: pin voltage sweep"
reset
dc vpin 0.4 0.8 0.4
let ilow = i(vpin)[0]
let ihigh = i(vpin)[1]
let bias_i_cp_ua_at_0v4 = ilow * 1e6
let bias_i_cp_ua_at_0v8 = ihigh * 1e6
echo "bias_i_cp_ua_at_0v4 = $&bias_i_cp_ua_at_0v4"
echo "bias_i_cp_ua_at_0v8 = $&bias_i_cp_ua_at_0v8"

* supply from 1.14 to 1.26 V
echo "progress: supply sweep"
reset
dc vsd 1.14 1.26 0.12
let isuplow = i(vpin)[0]
let isuphigh = i(vpin)[1]
let bias_i_cp_supply_pct = (isuphigh / isuplow - 1) * 100
echo "bias_i_cp_supply_pct = $&bias_i_cp_supply_pct"

* reference over temperature, box method
echo "progress: temperature sweep"
reset
dc temp -40 125 5
meas dc vmax max v(xdc.vbg) > /dev/null
meas dc vmin min v(xdc.vbg) > /dev/null
meas dc vmean avg v(xdc.vbg) > /dev/null
meas dc imax max i(vpin) > /dev/null
meas dc imin min i(vpin) > /dev/null
let bias_vbg_tc_ppm = (vmax - vmin) / vmean / 165 * 1e6
let bias_i_cp_temp_pct = (imax - imin) / imin * 100
echo "bias_vbg_tc_ppm = $&bias_vbg_tc_ppm"
echo "bias_i_cp_temp_pct = $&bias_i_cp_temp_pct"
.endc
.end
