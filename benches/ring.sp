ring oscillator frequency, dither steps and disable
.options method=trap

* supply
vsup vdd 0 {vdd}

* enable at 20 ns, disable at 2100 ns
ven en 0 pwl(0 0 20n 0 20.1n {vdd} 2100n {vdd} 2100.1n 0)

* Dither codes 00, 01, 10, 11 in 520 ns windows, each long enough for the 100 ns settle and 25
* periods down to 60 MHz.
vd0 dither0 0 pwl(0 0 540n 0 540.1n {vdd} 1060n {vdd} 1060.1n 0 1580n 0 1580.1n {vdd})
vd1 dither1 0 pwl(0 0 1060n 0 1060.1n {vdd})

* device under test, clk loaded by eight sampler clocks and 30 fF of wire
* The clock pin draws 26.9 fF at tt (sampler_cclk_ff 26.88 fF, sampler bench, CI at 9708f87), so
* the MIM is sized for 8 x 26.9 + 30 = 245 fF. The pin measured 26.1 and 27.8 fF at ss_hot and
* ff_cold, while the MIM follows the cap corner by 10 % the other way.
xdut en dither0 dither1 clk vdd 0 ring
xcclk clk 0 cap_cmim w=12.73u l=12.73u

.control
tran 10p 2.4u 0 20p
let vs = v(vdd)[0]
let half = vs/2

* measure 25 periods in each window, 100 ns after each code change
meas tran t00 trig v(clk) val=$&half rise=1 td=120n targ v(clk) val=$&half rise=26 td=120n > /dev/null
meas tran t01 trig v(clk) val=$&half rise=1 td=640n targ v(clk) val=$&half rise=26 td=640n > /dev/null
meas tran t10 trig v(clk) val=$&half rise=1 td=1160n targ v(clk) val=$&half rise=26 td=1160n > /dev/null
meas tran t11 trig v(clk) val=$&half rise=1 td=1680n targ v(clk) val=$&half rise=26 td=1680n > /dev/null

* measure supply and clk edges with code 00
meas tran isupply avg i(vsup) from=120n to=540n > /dev/null
let low = 0.1*vs
let high = 0.9*vs
meas tran trise trig v(clk) val=$&low rise=1 td=120n targ v(clk) val=$&high rise=1 td=120n > /dev/null
meas tran tfall trig v(clk) val=$&high fall=1 td=120n targ v(clk) val=$&low fall=1 td=120n > /dev/null

* check that clk rests low and the supply is idle after disable
meas tran clkmax max v(clk) from=2150n to=2400n > /dev/null
meas tran clkmin min v(clk) from=2150n to=2400n > /dev/null
meas tran ioff avg i(vsup) from=2150n to=2400n > /dev/null

* report
let f00 = 25/t00/1e6
let f01 = 25/t01/1e6
let f10 = 25/t10/1e6
let f11 = 25/t11/1e6
let step = 100*abs(t01 - t00)/t00
if 100*abs(t10 - t00)/t00 > step
  let step = 100*abs(t10 - t00)/t00
end
if 100*abs(t11 - t00)/t00 > step
  let step = 100*abs(t11 - t00)/t00
end
let power = -isupply*vs*1e6
let poweroff = -ioff*vs*1e6
let stops = 0
if clkmax < low
  if clkmin > -low
    if abs(poweroff) < 1
      let stops = 1
    end
  end
end
let rise = trise*1e12
let fall = tfall*1e12
echo "disabled: clk between $&clkmin and $&clkmax V, supply $&poweroff uW"
echo "ring_freq_mhz = $&f00"
echo "ring_freq_d01_mhz = $&f01"
echo "ring_freq_d10_mhz = $&f10"
echo "ring_freq_d11_mhz = $&f11"
echo "ring_dither_step_pct = $&step"
echo "ring_power_uw = $&power"
echo "ring_stops_when_disabled = $&stops"
echo "ring_clk_rise_ps = $&rise"
echo "ring_clk_fall_ps = $&fall"
.endc
.end
