closed loop from a preset band and control voltage
.include loop_run.inc
* The PFD's and the TSPC divider's dynamic nodes float at DC, and without a shunt the
* loop's operating point fails through gmin and source stepping. 1 GOhm moves a 2 fF
* node by under 1% in a reference period.
.options method=trap rshunt=1e9

* bandgap operating point, from the bias bench at tt
.nodeset v(xpll.xbias.a)=0.735 v(xpll.xbias.b)=0.735 v(xpll.xbias.e2)=0.678
+ v(xpll.xbias.vg)=0.613 v(xpll.xbias.vbg)=0.669 v(xpll.xbias.dl)=0.617
+ v(xpll.xbias.tail)=0.43 v(xpll.xbias.nb)=0.398

* supply
vdd vdd 0 {vdd}

* reference through its source resistance
rref refsrc ref 50

* enable on, preset off
ven en 0 {vdd}
vpreset preset 0 0

* loop with the interpolator
xpll ref en preset band0 band1 band2 band3 icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ fb tap200 phase_err vdd 0 pll_loop

* buffer inputs, as their measured capacitance
xlp0 op0 0 cap_cmim w=1.96u l=1.96u
xln0 on0 0 cap_cmim w=1.96u l=1.96u
xlp1 op1 0 cap_cmim w=1.96u l=1.96u
xln1 on1 0 cap_cmim w=1.96u l=1.96u
xlp2 op2 0 cap_cmim w=1.96u l=1.96u
xln2 on2 0 cap_cmim w=1.96u l=1.96u
xlp3 op3 0 cap_cmim w=1.96u l=1.96u
xln3 on3 0 cap_cmim w=1.96u l=1.96u
xlp4 op4 0 cap_cmim w=1.96u l=1.96u
xln4 on4 0 cap_cmim w=1.96u l=1.96u
xlp5 op5 0 cap_cmim w=1.96u l=1.96u
xln5 on5 0 cap_cmim w=1.96u l=1.96u
xlp6 op6 0 cap_cmim w=1.96u l=1.96u
xln6 on6 0 cap_cmim w=1.96u l=1.96u
xlp7 op7 0 cap_cmim w=1.96u l=1.96u
xln7 on7 0 cap_cmim w=1.96u l=1.96u

* divider taps into the counter and the lock detector
xcfb fb 0 cap_cmim w=2.6u l=2.6u
xctap tap200 0 cap_cmim w=2.6u l=2.6u


* lock detector, co-simulated
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
alockin [phase_err rst_n ref] [phase_err_d rst_n_d ref_d] lock_adc
alock [phase_err_d rst_n_d ref_d] [loss_d lock_d] lock_detect_cosim
alockout [loss_d lock_d] [loss lock] lock_dac
.model lock_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model lock_detect_cosim d_cosim(simulation="$ROOT/build/cosim/lock_detect_cosim.so" delay=10p)
.model lock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)

.control
save v(ref) v(fb) v(lock) v(xpll.vctrl) v(phase_err) v(xpll.outp) v(xpll.outn)
run
set wr_singlescale
set numdgt=12
wrdata loop.dat v(ref) v(fb) v(lock) v(xpll.vctrl) v(phase_err) v(xpll.outp) v(xpll.outn)
.endc
.end
