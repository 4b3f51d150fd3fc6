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

* window comparators
* low clears long before the first lock is due. high is set across the
* second clean run and clears 131 cycles after it began, so the second lock
* waits for the window alone.
vlow low 0 pwl(0 {vdd} 600n {vdd} 600.05n 0)
vhigh high 0 pwl(0 0 2000n 0 2000.05n {vdd} 3400n {vdd} 3400.05n 0)

* analog to digital
aadc [high low phase_err rst_n clk] [high_d low_d phase_err_d rst_n_d clk_d] lock_adc
.model lock_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

* detector
alock [high_d low_d phase_err_d rst_n_d clk_d] [loss_d lock_d] lock_detect_cosim
.model lock_detect_cosim d_cosim(simulation="$ROOT/build/cosim/lock_detect_cosim.so" delay=10p)

* digital to analog
adac [loss_d lock_d] [loss lock] lock_dac
.model lock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)

.control
tran 100p 3.8u

* find the edges
* The meas lines go to /dev/null, so the runner reads only the echoed figures.
meas tran clean_start when v(phase_err)=$&half fall=1 > /dev/null
meas tran lock_rise when v(lock)=$&half rise=1 > /dev/null
meas tran burst_start when v(phase_err)=$&half rise=2 > /dev/null
meas tran loss_rise when v(loss)=$&half rise=1 > /dev/null
meas tran lock_min_burst min v(lock) from=1.8u to=2.02u > /dev/null
meas tran lock_max_outside max v(lock) from=2.1u to=3.4u > /dev/null
meas tran high_fall when v(high)=$&half fall=1 > /dev/null
meas tran relock_rise when v(lock)=$&half rise=2 > /dev/null

* count reference edges
let lock_detect_lock_after_cycles = ceil((lock_rise - clean_start)/10n)
let lock_detect_loss_after_cycles = ceil((loss_rise - burst_start)/10n)
let lock_detect_glitch_on_3_bad = lock_min_burst lt half
let lock_detect_lock_outside_window = lock_max_outside gt half
let lock_detect_window_lock_after_cycles = ceil((relock_rise - high_fall)/10n)

echo "lock_detect_lock_after_cycles = $&lock_detect_lock_after_cycles"
echo "lock_detect_loss_after_cycles = $&lock_detect_loss_after_cycles"
echo "lock_detect_glitch_on_3_bad = $&lock_detect_glitch_on_3_bad"
echo "lock_detect_lock_outside_window = $&lock_detect_lock_outside_window"
echo "lock_detect_window_lock_after_cycles = $&lock_detect_window_lock_after_cycles"
.endc
.end
