div2, interpolator and eight buffers, in one or two segments of trim codes
.options method=trap

* tank figures, the trim codes and the run span; the defaults are the tt tank at mid codes in
* one segment. Capacitor codes hold for the whole run, since a step of the interpolator's outputs
* unsettles the buffers' coupled stages. Delay codes, which load only the stages after those, may
* change once, at t2, to the second segment's.
.param tank_pp=0.5603 tank_cm=1.028 tank_ohm=123
.param cap0=8 cap1=8 cap2=8 cap3=8 cap4=8 cap5=8 cap6=8 cap7=8
.param delay0=32 delay1=32 delay2=32 delay3=32 delay4=32 delay5=32 delay6=32 delay7=32
.param delay0_2=32 delay1_2=32 delay2_2=32 delay3_2=32 delay4_2=32 delay5_2=32 delay6_2=32 delay7_2=32
.param t2=1
* A run resumed from an earlier run's last point (state.raw) starts its sources at toff, a
* whole number of tank periods.
.param toff=0
.param tstep=12.5p tstart=36.875n tstop=41n
.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}
.func bit(code, b) {floor(code/2^b) - 2*floor(code/2^(b+1))}

* 1 TOhm from every node to ground lets the operating point converge for every code and
* sample at ff_cold, and draws 1 pA a volt.
.options rshunt=1e12
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
ibias2 vdda ibias2 dc 50u
ibias16 vdda ibias16 dc 50u

* The tank swing ramps in over 1 ns behind the coil's loss resistance, and DIV2 starts
* balanced, so the quadrature lines keep their mean and the interpolator outputs start settled.
btp tp 0 v = {tank_cm} + {0.5*tank_pp}*(time+toff < 1n ? 0.5*(1-cos(pi*(time+toff)/1n)) : 1)*sin(2*pi*3.2e9*(time+toff))
btn tn 0 v = {tank_cm} - {0.5*tank_pp}*(time+toff < 1n ? 0.5*(1-cos(pi*(time+toff)/1n)) : 1)*sin(2*pi*3.2e9*(time+toff))
rtp tp inp {tank_ohm}
rtn tn inn {tank_ohm}
xdiv2 inp inn ip in qp qn ibias2 vdd 0 div2

* Hold DIV2's latches balanced for the operating point, which fails for some codes with the
* latches free or only guessed. Released balanced, DIV2 starts from its mismatch.
.ic v(xdiv2.coreip)={0.816*vdd} v(xdiv2.corein)={0.816*vdd} v(xdiv2.coreqp)={0.816*vdd} v(xdiv2.coreqn)={0.816*vdd}

* DIV16 loads I as in the loop, against the Q dummy inside DIV2. Its prescaler's balanced
* outputs are guessed, without which the operating point fails for some samples at ff_cold.
xdiv16 ip in 0 fb tap200 ibias16 vdda 0 div16
.nodeset v(xdiv16.p800)={0.816*vdd} v(xdiv16.n800)={0.816*vdd}
cfb fb 0 10f
ctap tap200 0 10f

* interpolator
xint ip in qp qn
+ c0b0 c0b1 c0b2 c0b3 c1b0 c1b1 c1b2 c1b3 c2b0 c2b1 c2b2 c2b3 c3b0 c3b1 c3b2 c3b3 c4b0 c4b1 c4b2 c4b3 c5b0 c5b1 c5b2 c5b3 c6b0 c6b1 c6b2 c6b3 c7b0 c7b1 c7b2 c7b3
+ op0 op1 op2 op3 op4 op5 op6 op7 on0 on1 on2 on3 on4 on5 on6 on7 vdd 0 interpolator

* capacitor codes, bit b of cell k on c<k>b<b>
vc0b0 c0b0 0 dc {vdd*bit(cap0,0)}
vc0b1 c0b1 0 dc {vdd*bit(cap0,1)}
vc0b2 c0b2 0 dc {vdd*bit(cap0,2)}
vc0b3 c0b3 0 dc {vdd*bit(cap0,3)}
vc1b0 c1b0 0 dc {vdd*bit(cap1,0)}
vc1b1 c1b1 0 dc {vdd*bit(cap1,1)}
vc1b2 c1b2 0 dc {vdd*bit(cap1,2)}
vc1b3 c1b3 0 dc {vdd*bit(cap1,3)}
vc2b0 c2b0 0 dc {vdd*bit(cap2,0)}
vc2b1 c2b1 0 dc {vdd*bit(cap2,1)}
vc2b2 c2b2 0 dc {vdd*bit(cap2,2)}
vc2b3 c2b3 0 dc {vdd*bit(cap2,3)}
vc3b0 c3b0 0 dc {vdd*bit(cap3,0)}
vc3b1 c3b1 0 dc {vdd*bit(cap3,1)}
vc3b2 c3b2 0 dc {vdd*bit(cap3,2)}
vc3b3 c3b3 0 dc {vdd*bit(cap3,3)}
vc4b0 c4b0 0 dc {vdd*bit(cap4,0)}
vc4b1 c4b1 0 dc {vdd*bit(cap4,1)}
vc4b2 c4b2 0 dc {vdd*bit(cap4,2)}
vc4b3 c4b3 0 dc {vdd*bit(cap4,3)}
vc5b0 c5b0 0 dc {vdd*bit(cap5,0)}
vc5b1 c5b1 0 dc {vdd*bit(cap5,1)}
vc5b2 c5b2 0 dc {vdd*bit(cap5,2)}
vc5b3 c5b3 0 dc {vdd*bit(cap5,3)}
vc6b0 c6b0 0 dc {vdd*bit(cap6,0)}
vc6b1 c6b1 0 dc {vdd*bit(cap6,1)}
vc6b2 c6b2 0 dc {vdd*bit(cap6,2)}
vc6b3 c6b3 0 dc {vdd*bit(cap6,3)}
vc7b0 c7b0 0 dc {vdd*bit(cap7,0)}
vc7b1 c7b1 0 dc {vdd*bit(cap7,1)}
vc7b2 c7b2 0 dc {vdd*bit(cap7,2)}
vc7b3 c7b3 0 dc {vdd*bit(cap7,3)}

* delay codes, bit b of buffer k on d<k>b<b>
vd0b0 d0b0 0 pwl(0 {vdd*bit(delay0,0)} {t2} {vdd*bit(delay0,0)} {t2+50p} {vdd*bit(delay0_2,0)})
vd0b1 d0b1 0 pwl(0 {vdd*bit(delay0,1)} {t2} {vdd*bit(delay0,1)} {t2+50p} {vdd*bit(delay0_2,1)})
vd0b2 d0b2 0 pwl(0 {vdd*bit(delay0,2)} {t2} {vdd*bit(delay0,2)} {t2+50p} {vdd*bit(delay0_2,2)})
vd0b3 d0b3 0 pwl(0 {vdd*bit(delay0,3)} {t2} {vdd*bit(delay0,3)} {t2+50p} {vdd*bit(delay0_2,3)})
vd0b4 d0b4 0 pwl(0 {vdd*bit(delay0,4)} {t2} {vdd*bit(delay0,4)} {t2+50p} {vdd*bit(delay0_2,4)})
vd0b5 d0b5 0 pwl(0 {vdd*bit(delay0,5)} {t2} {vdd*bit(delay0,5)} {t2+50p} {vdd*bit(delay0_2,5)})
vd1b0 d1b0 0 pwl(0 {vdd*bit(delay1,0)} {t2} {vdd*bit(delay1,0)} {t2+50p} {vdd*bit(delay1_2,0)})
vd1b1 d1b1 0 pwl(0 {vdd*bit(delay1,1)} {t2} {vdd*bit(delay1,1)} {t2+50p} {vdd*bit(delay1_2,1)})
vd1b2 d1b2 0 pwl(0 {vdd*bit(delay1,2)} {t2} {vdd*bit(delay1,2)} {t2+50p} {vdd*bit(delay1_2,2)})
vd1b3 d1b3 0 pwl(0 {vdd*bit(delay1,3)} {t2} {vdd*bit(delay1,3)} {t2+50p} {vdd*bit(delay1_2,3)})
vd1b4 d1b4 0 pwl(0 {vdd*bit(delay1,4)} {t2} {vdd*bit(delay1,4)} {t2+50p} {vdd*bit(delay1_2,4)})
vd1b5 d1b5 0 pwl(0 {vdd*bit(delay1,5)} {t2} {vdd*bit(delay1,5)} {t2+50p} {vdd*bit(delay1_2,5)})
vd2b0 d2b0 0 pwl(0 {vdd*bit(delay2,0)} {t2} {vdd*bit(delay2,0)} {t2+50p} {vdd*bit(delay2_2,0)})
vd2b1 d2b1 0 pwl(0 {vdd*bit(delay2,1)} {t2} {vdd*bit(delay2,1)} {t2+50p} {vdd*bit(delay2_2,1)})
vd2b2 d2b2 0 pwl(0 {vdd*bit(delay2,2)} {t2} {vdd*bit(delay2,2)} {t2+50p} {vdd*bit(delay2_2,2)})
vd2b3 d2b3 0 pwl(0 {vdd*bit(delay2,3)} {t2} {vdd*bit(delay2,3)} {t2+50p} {vdd*bit(delay2_2,3)})
vd2b4 d2b4 0 pwl(0 {vdd*bit(delay2,4)} {t2} {vdd*bit(delay2,4)} {t2+50p} {vdd*bit(delay2_2,4)})
vd2b5 d2b5 0 pwl(0 {vdd*bit(delay2,5)} {t2} {vdd*bit(delay2,5)} {t2+50p} {vdd*bit(delay2_2,5)})
vd3b0 d3b0 0 pwl(0 {vdd*bit(delay3,0)} {t2} {vdd*bit(delay3,0)} {t2+50p} {vdd*bit(delay3_2,0)})
vd3b1 d3b1 0 pwl(0 {vdd*bit(delay3,1)} {t2} {vdd*bit(delay3,1)} {t2+50p} {vdd*bit(delay3_2,1)})
vd3b2 d3b2 0 pwl(0 {vdd*bit(delay3,2)} {t2} {vdd*bit(delay3,2)} {t2+50p} {vdd*bit(delay3_2,2)})
vd3b3 d3b3 0 pwl(0 {vdd*bit(delay3,3)} {t2} {vdd*bit(delay3,3)} {t2+50p} {vdd*bit(delay3_2,3)})
vd3b4 d3b4 0 pwl(0 {vdd*bit(delay3,4)} {t2} {vdd*bit(delay3,4)} {t2+50p} {vdd*bit(delay3_2,4)})
vd3b5 d3b5 0 pwl(0 {vdd*bit(delay3,5)} {t2} {vdd*bit(delay3,5)} {t2+50p} {vdd*bit(delay3_2,5)})
vd4b0 d4b0 0 pwl(0 {vdd*bit(delay4,0)} {t2} {vdd*bit(delay4,0)} {t2+50p} {vdd*bit(delay4_2,0)})
vd4b1 d4b1 0 pwl(0 {vdd*bit(delay4,1)} {t2} {vdd*bit(delay4,1)} {t2+50p} {vdd*bit(delay4_2,1)})
vd4b2 d4b2 0 pwl(0 {vdd*bit(delay4,2)} {t2} {vdd*bit(delay4,2)} {t2+50p} {vdd*bit(delay4_2,2)})
vd4b3 d4b3 0 pwl(0 {vdd*bit(delay4,3)} {t2} {vdd*bit(delay4,3)} {t2+50p} {vdd*bit(delay4_2,3)})
vd4b4 d4b4 0 pwl(0 {vdd*bit(delay4,4)} {t2} {vdd*bit(delay4,4)} {t2+50p} {vdd*bit(delay4_2,4)})
vd4b5 d4b5 0 pwl(0 {vdd*bit(delay4,5)} {t2} {vdd*bit(delay4,5)} {t2+50p} {vdd*bit(delay4_2,5)})
vd5b0 d5b0 0 pwl(0 {vdd*bit(delay5,0)} {t2} {vdd*bit(delay5,0)} {t2+50p} {vdd*bit(delay5_2,0)})
vd5b1 d5b1 0 pwl(0 {vdd*bit(delay5,1)} {t2} {vdd*bit(delay5,1)} {t2+50p} {vdd*bit(delay5_2,1)})
vd5b2 d5b2 0 pwl(0 {vdd*bit(delay5,2)} {t2} {vdd*bit(delay5,2)} {t2+50p} {vdd*bit(delay5_2,2)})
vd5b3 d5b3 0 pwl(0 {vdd*bit(delay5,3)} {t2} {vdd*bit(delay5,3)} {t2+50p} {vdd*bit(delay5_2,3)})
vd5b4 d5b4 0 pwl(0 {vdd*bit(delay5,4)} {t2} {vdd*bit(delay5,4)} {t2+50p} {vdd*bit(delay5_2,4)})
vd5b5 d5b5 0 pwl(0 {vdd*bit(delay5,5)} {t2} {vdd*bit(delay5,5)} {t2+50p} {vdd*bit(delay5_2,5)})
vd6b0 d6b0 0 pwl(0 {vdd*bit(delay6,0)} {t2} {vdd*bit(delay6,0)} {t2+50p} {vdd*bit(delay6_2,0)})
vd6b1 d6b1 0 pwl(0 {vdd*bit(delay6,1)} {t2} {vdd*bit(delay6,1)} {t2+50p} {vdd*bit(delay6_2,1)})
vd6b2 d6b2 0 pwl(0 {vdd*bit(delay6,2)} {t2} {vdd*bit(delay6,2)} {t2+50p} {vdd*bit(delay6_2,2)})
vd6b3 d6b3 0 pwl(0 {vdd*bit(delay6,3)} {t2} {vdd*bit(delay6,3)} {t2+50p} {vdd*bit(delay6_2,3)})
vd6b4 d6b4 0 pwl(0 {vdd*bit(delay6,4)} {t2} {vdd*bit(delay6,4)} {t2+50p} {vdd*bit(delay6_2,4)})
vd6b5 d6b5 0 pwl(0 {vdd*bit(delay6,5)} {t2} {vdd*bit(delay6,5)} {t2+50p} {vdd*bit(delay6_2,5)})
vd7b0 d7b0 0 pwl(0 {vdd*bit(delay7,0)} {t2} {vdd*bit(delay7,0)} {t2+50p} {vdd*bit(delay7_2,0)})
vd7b1 d7b1 0 pwl(0 {vdd*bit(delay7,1)} {t2} {vdd*bit(delay7,1)} {t2+50p} {vdd*bit(delay7_2,1)})
vd7b2 d7b2 0 pwl(0 {vdd*bit(delay7,2)} {t2} {vdd*bit(delay7,2)} {t2+50p} {vdd*bit(delay7_2,2)})
vd7b3 d7b3 0 pwl(0 {vdd*bit(delay7,3)} {t2} {vdd*bit(delay7,3)} {t2+50p} {vdd*bit(delay7_2,3)})
vd7b4 d7b4 0 pwl(0 {vdd*bit(delay7,4)} {t2} {vdd*bit(delay7,4)} {t2+50p} {vdd*bit(delay7_2,4)})
vd7b5 d7b5 0 pwl(0 {vdd*bit(delay7,5)} {t2} {vdd*bit(delay7,5)} {t2+50p} {vdd*bit(delay7_2,5)})

* buffers, each into 50 fF
xbuf0 op0 on0 o0 d0b0 d0b1 d0b2 d0b3 d0b4 d0b5 vdd 0 buffer
xload0 o0 0 cap_cmim w=5.72u l=5.72u
xbuf1 op1 on1 o1 d1b0 d1b1 d1b2 d1b3 d1b4 d1b5 vdd 0 buffer
xload1 o1 0 cap_cmim w=5.72u l=5.72u
xbuf2 op2 on2 o2 d2b0 d2b1 d2b2 d2b3 d2b4 d2b5 vdd 0 buffer
xload2 o2 0 cap_cmim w=5.72u l=5.72u
xbuf3 op3 on3 o3 d3b0 d3b1 d3b2 d3b3 d3b4 d3b5 vdd 0 buffer
xload3 o3 0 cap_cmim w=5.72u l=5.72u
xbuf4 op4 on4 o4 d4b0 d4b1 d4b2 d4b3 d4b4 d4b5 vdd 0 buffer
xload4 o4 0 cap_cmim w=5.72u l=5.72u
xbuf5 op5 on5 o5 d5b0 d5b1 d5b2 d5b3 d5b4 d5b5 vdd 0 buffer
xload5 o5 0 cap_cmim w=5.72u l=5.72u
xbuf6 op6 on6 o6 d6b0 d6b1 d6b2 d6b3 d6b4 d6b5 vdd 0 buffer
xload6 o6 0 cap_cmim w=5.72u l=5.72u
xbuf7 op7 on7 o7 d7b0 d7b1 d7b2 d7b3 d7b4 d7b5 vdd 0 buffer
xload7 o7 0 cap_cmim w=5.72u l=5.72u

.control
set filetype=binary
echo "progress: phase path to $&tstop s, saved from $&tstart s"
tran $&tstep $&tstop $&tstart $&tstep
write phases.raw v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(vdd)
write state.raw all
.endc
.end
