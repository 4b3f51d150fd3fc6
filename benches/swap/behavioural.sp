* behavioural stand-ins for the swap runs
* These ideal models serve only the swap record, where the loop was first closed on
* them and each was then replaced by its transistor block. The product loop never uses them.

.model swap_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model swap_dac adc_bridge(in_low=0.55 in_high=0.65)
.model swap_dac_cmos dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p input_load=1e-15)
.model swap_dac_cml dac_bridge(out_low=0.65 out_high=1.15 out_undef=0.9 t_rise=120p t_fall=120p input_load=1e-15)
.model swap_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model swap_tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model swap_and d_and(rise_delay=200p fall_delay=10p)
.model swap_or d_or(rise_delay=10p fall_delay=10p)
.model swap_inv d_inverter(rise_delay=10p fall_delay=10p)
.model swap_delay1n d_buffer(rise_delay=1n fall_delay=1n)
.model swap_one d_pullup
.model swap_zero d_pulldown

* tri-state PFD with 200 ps reset and the two lock-window flops
.subckt pfd_model ref fb up upb dn dnb phase_err vdd vss
Aadc [ref fb] [dref dfb] swap_adc
Ahi one swap_one
Alo zero swap_zero
Aup one dref zero rst qup qupb swap_ff
Adn one dfb zero rst qdn qdnb swap_ff
Arst [qup qdn] rst swap_and
Aany [qup qdn] any swap_or
Adr dref dref1 swap_delay1n
Adf dfb dfb1 swap_delay1n
Awr any dref1 zero zero wr wrb swap_ff
Awf any dfb1 zero zero wf wfb swap_ff
Aerr [wr wf] err swap_or
Adac [qup qupb qdn qdnb err] [up upb dn dnb phase_err] swap_dac_cmos
.ends pfd_model

* ideal current pump, 300 uA at code 2, preset holding vctrl at 0.55 V
.subckt charge_pump_model up upb dn dnb vctrl preset icp0 icp1 ibias vdd vss
Bpump vss vctrl i = (v(preset) < 0.6 ? 1 : 0)*50u*(2 + 2*(v(icp1) > 0.6) + (v(icp0) > 0.6)) * (0.5*(1 + tanh(40*(v(up) - 0.6))) - 0.5*(1 + tanh(40*(v(dn) - 0.6)))) + (v(preset) > 0.6 ? 1 : 0)*(0.55 - v(vctrl))/1k
Rib ibias vss 10k
Rpre vctrl vss 1e12
.ends charge_pump_model

* phase-integrating oscillator; f0 is band 0 at vctrl 0.3 V
.subckt vco_model outp outn vctrl band0 band1 band2 band3 ibias vdd vss ct f0=2.85e9 fstep=40e6 kvco=100e6
Bfreq freq vss v = f0 + fstep*((v(band0) > 0.6) + 2*(v(band1) > 0.6) + 4*(v(band2) > 0.6) + 8*(v(band3) > 0.6)) + kvco*(v(vctrl) - 0.3)
Bphase vss phase i = 2*pi*v(freq)*1e-9*(time > 0 ? 1 : 0)
Cphase phase vss 1e-9
Rphase phase vss 1e12
Bp outpi vss v = 0.9 + 0.4*sin(v(phase))
Bn outni vss v = 0.9 - 0.4*sin(v(phase))
Rp outpi outp 20
Rn outni outn 20
Rib ibias vss 10k
.ends vco_model

* divide-by-two, I on the rising and Q on the falling input edge
.subckt div2_model inp inn ip in qp qn ibias vdd vss
Bclk clk vss v = 0.6 + 0.6*tanh(20*(v(inp) - v(inn)))
Aclk [clk] [dclk] swap_adc
Ainv dclk dclkb swap_inv
Ai iqb dclk zero zero iq iqb swap_ff
Aq iq dclkb zero zero qq qqb swap_ff
Adac [iq iqb qq qqb] [ip in qp qn] swap_dac_cml
Rib ibias vss 10k
.ends div2_model

* divide-by-16 with the 200 MHz tap, the last three stages held by rst
.subckt div16_model ip in rst fb tap200 ibias vdd vss
Bclk clk vss v = 0.6 + 0.6*tanh(20*(v(ip) - v(in)))
Aclk [clk rst] [dclk drst] swap_adc
Ahi one swap_one
Alo zero swap_zero
At1 one dclk zero zero s1 s1b swap_tff
At2 one s1 zero drst s2 s2b swap_tff
At3 one s2 zero drst s3 s3b swap_tff
At4 one s3 zero drst s4 s4b swap_tff
Adac [s3 s4] [tap200 fb] swap_dac_cmos
Rib ibias vss 10k
.ends div16_model

* ideal bias currents
.subckt bias_model en ibias_cp ibias_vco ibias_div2 ibias_div16 vdd vss
Icp vdd ibias_cp 50u
Ivco vdd ibias_vco 50u
Idiv2 vdd ibias_div2 50u
Idiv16 vdd ibias_div16 50u
.ends bias_model

* quiet divider outputs at their common mode, as the interpolator's bias
.subckt div2_idle_model inp inn ip in qp qn ibias vdd vss
Rtop vdd mid 3k
Rbot mid vss 9k
Ri ip mid 1k
Rin in mid 1k
Rq qp mid 1k
Rqn qn mid 1k
.ends div2_idle_model

* quiet interpolator outputs at a mid level, for the settling run
.subckt interpolator_model ip in qp qn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ vdd vss
Rtop vdd mid 10k
Rbot mid vss 10k
Rp0 op0 mid 100k
Rn0 on0 mid 100k
Rp1 op1 mid 100k
Rn1 on1 mid 100k
Rp2 op2 mid 100k
Rn2 on2 mid 100k
Rp3 op3 mid 100k
Rn3 on3 mid 100k
Rp4 op4 mid 100k
Rn4 on4 mid 100k
Rp5 op5 mid 100k
Rn5 on5 mid 100k
Rp6 op6 mid 100k
Rn6 on6 mid 100k
Rp7 op7 mid 100k
Rn7 on7 mid 100k
.ends interpolator_model

* window comparators at 0.25 and 0.90 V
.subckt vctrl_window_model mid low high vdd vss
Blow low vss v = v(vdd)*0.5*(1 - tanh(200*(v(mid) - 0.25)))
Bhigh high vss v = v(vdd)*0.5*(1 + tanh(200*(v(mid) - 0.90)))
.ends vctrl_window_model
