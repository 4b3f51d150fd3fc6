* clock generator core

* loop with the interpolator, before the buffers
.subckt pll_loop ref en preset div16_rst band0 band1 band2 band3 icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ fb tap200 phase_err low high vdd vss

* bias
xbias en ibias_cp ibias_vco ibias_div2 ibias_div16 vdd vss bias

* detector, pump, filter and window
xpfd ref fb up upb dn dnb phase_err vdd vss pfd
xcp up upb dn dnb vctrl preset icp0 icp1 ibias_cp vdd vss charge_pump
xfilter vctrl mid vss loop_filter
xwindow mid low high vdd vss vctrl_window

* oscillator and its coil
xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vdd vss ct vco
xcoil outp outn ct coil

* dividers
xdiv2 outp outn ip in qp qn ibias_div2 vdd vss div2
xdiv16 ip in div16_rst fb tap200 ibias_div16 vdd vss div16

* phases
xinterp ip in qp qn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ vdd vss interpolator
.ends pll_loop

* loop, interpolator and buffers
.subckt pll_core ref en preset div16_rst band0 band1 band2 band3 icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dtrim7 dtrim8 dtrim9 dtrim10 dtrim11 dtrim12 dtrim13 dtrim14 dtrim15 dtrim16 dtrim17 dtrim18 dtrim19 dtrim20 dtrim21 dtrim22 dtrim23 dtrim24 dtrim25 dtrim26 dtrim27 dtrim28 dtrim29 dtrim30 dtrim31 dtrim32 dtrim33 dtrim34 dtrim35 dtrim36 dtrim37 dtrim38 dtrim39 dtrim40 dtrim41 dtrim42 dtrim43 dtrim44 dtrim45 dtrim46 dtrim47
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ fb tap200 phase_err low high vdd vss
xloop ref en preset div16_rst band0 band1 band2 band3 icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ fb tap200 phase_err low high vdd vss pll_loop
xbuf0 op0 on0 ph0 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 vdd vss buffer
xbuf1 op1 on1 ph1 dtrim6 dtrim7 dtrim8 dtrim9 dtrim10 dtrim11 vdd vss buffer
xbuf2 op2 on2 ph2 dtrim12 dtrim13 dtrim14 dtrim15 dtrim16 dtrim17 vdd vss buffer
xbuf3 op3 on3 ph3 dtrim18 dtrim19 dtrim20 dtrim21 dtrim22 dtrim23 vdd vss buffer
xbuf4 op4 on4 ph4 dtrim24 dtrim25 dtrim26 dtrim27 dtrim28 dtrim29 vdd vss buffer
xbuf5 op5 on5 ph5 dtrim30 dtrim31 dtrim32 dtrim33 dtrim34 dtrim35 vdd vss buffer
xbuf6 op6 on6 ph6 dtrim36 dtrim37 dtrim38 dtrim39 dtrim40 dtrim41 vdd vss buffer
xbuf7 op7 on7 ph7 dtrim42 dtrim43 dtrim44 dtrim45 dtrim46 dtrim47 vdd vss buffer
.ends pll_core
