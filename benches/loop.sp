closed loop from the preset, released on a reference edge
.include loop_run.inc
* The PFD's and the TSPC divider's dynamic nodes float at DC, and without a shunt the
* loop's operating point fails through gmin and source stepping. 1 GOhm moves a 2 fF
* node by under 1% in a reference period.
.options method=trap rshunt=1e9

* supply
vdd vdd 0 {vdd}

* reference and the logic's outputs through their source resistance
rref refsrc ref 50
ven en 0 {vdd}
rpreset presetsrc preset 200
rdivrst divrstsrc div16_rst 200

* loop with the interpolator
xpll ref en preset div16_rst band0 band1 band2 band3 icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ fb tap200 phase_err low high vdd 0 pll_loop

* buffer inputs, as their measured capacitance
xlp0 op0 0 cap_cmim w={wload} l={wload}
xln0 on0 0 cap_cmim w={wload} l={wload}
xlp1 op1 0 cap_cmim w={wload} l={wload}
xln1 on1 0 cap_cmim w={wload} l={wload}
xlp2 op2 0 cap_cmim w={wload} l={wload}
xln2 on2 0 cap_cmim w={wload} l={wload}
xlp3 op3 0 cap_cmim w={wload} l={wload}
xln3 on3 0 cap_cmim w={wload} l={wload}
xlp4 op4 0 cap_cmim w={wload} l={wload}
xln4 on4 0 cap_cmim w={wload} l={wload}
xlp5 op5 0 cap_cmim w={wload} l={wload}
xln5 on5 0 cap_cmim w={wload} l={wload}
xlp6 op6 0 cap_cmim w={wload} l={wload}
xln6 on6 0 cap_cmim w={wload} l={wload}
xlp7 op7 0 cap_cmim w={wload} l={wload}
xln7 on7 0 cap_cmim w={wload} l={wload}

* divider taps into the logic
xcfb fb 0 cap_cmim w=2.6u l=2.6u
xctap tap200 0 cap_cmim w=2.6u l=2.6u

* lock detector, co-simulated
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
alockin [high low phase_err rst_n ref] [high_d low_d phase_err_d rst_n_d ref_d] lock_adc
alock [high_d low_d phase_err_d rst_n_d ref_d] [loss_d lock_d] lock_detect_cosim
alockout [loss_d lock_d] [loss lock] lock_dac
.model lock_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model lock_detect_cosim d_cosim(simulation="$ROOT/build/cosim/lock_detect_cosim.so" delay=10p)
.model lock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)

* the run's transient and saved vectors are in loop_run.inc; ngspice streams them to the rawfile
.end
