# noatak_ctrl constraints

source /opt/signoff/sdc.tcl
if {![info exists ::clock_tree_built]} { set ::clock_tree_built 0 }

# clocks
create_clock -name ref -period 10.0 [get_ports ref_clk]
create_clock -name tap -period 5.0 [get_ports tap200]

# The ring runs at 123.6 MHz at its fastest (ring bench at ff_cold, dither code 00, schematic),
# and at 103.6 MHz at ff_hot_low. It is constrained at 7.5 ns (133.3 MHz), 7.9 % above the
# fastest and above the 130 MHz top of the ring's range in the architecture's frequency plan,
# to cover the ring's own mismatch.
set ring_period 7.5
create_clock -name ring -period $ring_period [get_ports ring_clk]

if {$::clock_tree_built} { set_propagated_clock [all_clocks] }
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The ring's duty cycle is not trimmed, and bist_count takes s on its falling edge, so the
# half-cycle paths of the ring get 0.2 ns more.
set_clock_uncertainty -setup 0.4 -rise_from [get_clocks ring] -fall_to [get_clocks ring]
set_clock_uncertainty -setup 0.4 -fall_from [get_clocks ring] -rise_to [get_clocks ring]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port groups
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set analog_outputs [get_ports {band[*] icp[*] preset div16_rst bias_en trim[*] dtrim[*] ring_en lock}]
set asynchronous_inputs [get_ports {rst_n enable low high phase_err}]

set ref_outside [at_mean_arrival ref]
set ring_outside [at_mean_arrival ring]

# register port
set_input_delay {*}$ref_outside -max 4.0 $register_inputs
set_input_delay {*}$ref_outside -min 0.3 $register_inputs
set_output_delay {*}$ref_outside -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$ref_outside -min 0.0 [get_ports {reg_rdata[*]}]

# The analog blocks take these codes and enables unclocked. Every bit must reach its port
# within 2 ns of the reference edge, so preset and the DIV16 reset drop together.
set_output_delay {*}$ref_outside -max 8.0 $analog_outputs
set_output_delay {*}$ref_outside -min 0.0 $analog_outputs

# The dither bits switch the ring's delay cells, and must reach the port within a quarter of
# the ring period. rot comes from the same ring flops and is held to the same bound, although
# the four uncounted ring cycles after each rotation step would allow more.
set_output_delay {*}$ring_outside -max [expr {0.75 * $ring_period}] [get_ports {dither[*] rot[*]}]
set_output_delay {*}$ring_outside -min 0.0 [get_ports {dither[*] rot[*]}]

# The samplers fire on the ring's rising edge, and their q reaches the port 718 ps later at
# ss_hot (sampler_clk_to_q_ps, falling q) or 238 ps later at ff_cold (rising q), both from the
# sampler bench. bist_count takes it on the falling edge, half a ring period on.
set_input_delay {*}$ring_outside -max 0.718 [get_ports {s[*]}]
set_input_delay {*}$ring_outside -min 0.238 [get_ports {s[*]}]

# Reset, enable, the window comparators and phase_err change at any time and each goes to a
# two-flop synchroniser (reset is asserted at once and released through one), so only the
# wire to the first stage is bounded and hold is not checked.
set_input_delay {*}$ref_outside 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 3.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The three clocks are asynchronous to each other. Each crossing keeps the maximum delay set
# below instead of being cut, and hold is not checked across them.
set_clock_groups -asynchronous -allow_paths -group [get_clocks ref] -group [get_clocks tap] -group [get_clocks ring]

# freq_count hands the tap count to the reference in Gray code, with the loop reset back into
# the tap domain. The bound keeps the bits' skew under one tap period, so a sample is at most
# one count off.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks tap] -to [get_clocks ref]
set_false_path -hold -from [get_clocks tap] -to [get_clocks ref]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks ref] -to [get_clocks tap]
set_false_path -hold -from [get_clocks ref] -to [get_clocks tap]

# bist_count loads its snapshot on the ring edge that raises ready, and the reference takes
# the snapshot only after two synchroniser stages and a state step, more than one reference
# period later. One ring period bounds the snapshot, ready and the watchdog's reset.
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks ring] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ring] -to [get_clocks ref]

# The request, acknowledge, dither enable and heartbeat reach the ring through two flops.
# long_window is read unsynchronised two ring edges after run is sampled, so one ring period
# bounds it too.
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks ref] -to [get_clocks ring]
set_false_path -hold -from [get_clocks ref] -to [get_clocks ring]
