oscillator impulse sensitivity from charge kicks on the tank and the tail node
* The run gives vtune and b0 to b3 (the settled point), fosc (its expected frequency) and qkick.
.param kick=0 spacing=8 tstart=8n width=3p edge=1.5p tankkicks=32 tailkicks=16 checkkicks=8
.param period={1/fosc} height={kick*qkick/(width + edge)}
.param tankevery={(spacing + 1/tankkicks)*period} tailevery={(spacing + 1/tailkicks)*period}
.param tkick={tstart} tsrc={tstart + tankkicks*tankevery}
.csparam tstep={period/200}
.csparam tstop={tsrc + tailkicks*tailevery + 1n}
.csparam tcheck={tkick + checkkicks*tankevery}
.csparam tankfirst={tkick + edge + width/2} tankstep={tankevery}
.csparam tailfirst={tsrc + edge + width/2} tailstep={tailevery}
.csparam charge={qkick} tankcount={tankkicks} tailcount={tailkicks} checkcount={checkkicks}
.options method=trap

* supply and bias reference
vsup vdd 0 dc {vdd}
iref vdd ibias dc 50u

* control voltage held, band code
vtune vctrl 0 dc {vtune}
vb0 band0 0 dc {b0*vdd}
vb1 band1 0 dc {b1*vdd}
vb2 band2 0 dc {b2*vdd}
vb3 band3 0 dc {b3*vdd}

* oscillator, coil and the divider's input load as in the tuning bench
xvco outp outn vctrl band0 band1 band2 band3 ibias vdd 0 ct vco
xcoil outp outn ct coil
xloadp outp 0 cap_cmim w=5.77u l=5.77u
xloadn outn 0 cap_cmim w=5.77u l=5.77u

* Kicks every spacing cycles plus a step walk across the cycle, 32 on outp in steps of 1/32
* and then 16 on the tail node in steps of 1/16. Both sources stay in the unkicked run at
* zero height, so the runs share their breakpoints.
ikp 0 outp pulse(0 {height} {tkick} {edge} {edge} {width} {tankevery} {tankkicks})
iks 0 xvco.src pulse(0 {height} {tsrc} {edge} {edge} {width} {tailevery} {tailkicks})

* start with a 20 mV imbalance
.ic v(outp)=1.01 v(outn)=0.99

.control
set noaskquit
set numdgt = 12

* kick schedule, each time at the middle of its pulse
echo "isf_tank_first_s = $&tankfirst"
echo "isf_tank_every_s = $&tankstep"
echo "isf_tail_first_s = $&tailfirst"
echo "isf_tail_every_s = $&tailstep"
echo "isf_charge_c = $&charge"
echo "isf_tank_kicks = $&tankcount"
echo "isf_tail_kicks = $&tailcount"
echo "isf_check_kicks = $&checkcount"

* run unkicked and at one unit of charge, 200 steps a cycle
echo "vco_isf: unkicked run"
tran $&tstep $&tstop 0 $&tstep
wrdata isf_reference.txt v(outp) v(outn) v(xvco.src) v(ibias) v(ct)
destroy all
alterparam kick = 1
reset
echo "vco_isf: kicked run"
tran $&tstep $&tstop 0 $&tstep
wrdata isf_kick1.txt v(outp) v(outn)
destroy all

* check linearity on the first tank kicks at twice the charge
alterparam kick = 2
reset
echo "vco_isf: check run at twice the charge"
tran $&tstep $&tcheck 0 $&tstep
wrdata isf_kick2.txt v(outp) v(outn)
destroy all
rusage totcputime
.endc
.end
