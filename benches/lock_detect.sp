lock detector co-simulation
* Build build/cosim/lock_detect_cosim.so with tb/build_cosim.sh before this deck.
.options method=trap
.csparam half={vdd/2}

* reference clock and reset
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 50n 0 50.05n {vdd})

* phase error pattern
* Each edge sits midway between two clock edges, so the sampled cycle is
* unambiguous and the cycle counts below are exact.
verr phase_err 0 pwl(0 {vdd} 300n {vdd} 300.05n 0
+ 1800n 0 1800.05n {vdd} 1830n {vdd} 1830.05n 0
+ 2030n 0 2030.05n {vdd} 2090n {vdd} 2090.05n 0)

* analog to digital
aadc [phase_err rst_n clk] [phase_err_d rst_n_d clk_d] lock_adc
.model lock_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

* detector
alock [phase_err_d rst_n_d clk_d] [loss_d lock_d] lock_detect_cosim
.model lock_detect_cosim d_cosim(simulation="$ROOT/build/cosim/lock_detect_cosim.so" delay=10p)

* digital to analog
adac [loss_d lock_d] [loss lock] lock_dac
.model lock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)

.control
tran 100p 2.3u

* find the edges
* The meas lines go to /dev/null, so the runner reads only the echoed figures.
meas tran clean_start when v(phase_err)=$&half fall=1 > /dev/null
meas tran lock_rise when v(lock)=$&half rise=1 > /dev/null
meas tran burst_start when v(phase_err)=$&half rise=2 > /dev/null
meas tran loss_rise when v(loss)=$&half rise=1 > /dev/null
meas tran lock_min_burst min v(lock) from=1.8u to=2.02u > /dev/null

* count reference edges
let lock_after_cycles = ceil((lock_rise - clean_start)/10n)
let loss_after_cycles = ceil((loss_rise - burst_start)/10n)
let lock_glitch_on_3_bad = lock_min_burst lt half

echo "lock_after_cycles = $&lock_after_cycles"
echo "loss_after_cycles = $&loss_after_cycles"
echo "lock_glitch_on_3_bad = $&lock_glitch_on_3_bad"
.endc
.end
