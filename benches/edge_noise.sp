divider and buffer noise at their crossings
* Each stage is held in the middle of its crossing. benches/edge_slope.sp gives the slopes.
* The run gives stage: 1 for DIV2, 2 for DIV16, 3 for the buffer. The held copies converge
* alone but not together at ff_cold, so each run holds one.
.csparam which={stage}
.options sparse

vsup vdd 0 dc {vdd}
vaux vdda 0 dc {vdd}

.if (stage == 1)

* DIV2 held where its I outputs cross: the core's I pair forced equal, Q held apart
idiv2 vdda ibdiv2 dc 50u
vtank tank 0 dc 1.0
xdiv2 tank tank dip din dqp dqn ibdiv2 vdd 0 div2
vcorei xdiv2.coreip xdiv2.corein dc 0 ac 1
vcoreq xdiv2.coreqp xdiv2.coreqn dc 0.45
xcdip dip 0 cap_cmim w=18.2u l=18.2u
xcdin din 0 cap_cmim w=18.2u l=18.2u
xcdqp dqp 0 cap_cmim w=18.2u l=18.2u
xcdqn dqn 0 cap_cmim w=18.2u l=18.2u
idiv16 vdda ibdiv16 dc 50u
xdiv16 dip din 0 fb tap ibdiv16 vdd 0 div16
cfb fb 0 10f
ctap tap 0 10f

.elseif (stage == 2)

* DIV16 held where its prescaler outputs cross, the pair forced equal
ifix vdda ibfix dc 50u
vfix fix 0 dc 0.9
xfix fix fix 0 fbfix tapfix ibfix vdd 0 div16
vpre xfix.p800 xfix.n800 dc 0 ac 1
cfbfix fbfix 0 10f
ctapfix tapfix 0 10f

.else

* buffer held at its input crossing, fed as from an interpolator cell, whose outputs take
* their common mode from a divider like the interpolator's own
xrcmtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrcmbottom cm 0 0 rhigh w=0.5u l=9u b=0
xcbp cm cbp cap_cmim w=8u l=8u
xcbn cm cbn cap_cmim w=8u l=8u
xrbp bp cm 0 rhigh w=0.5u l=30u b=0
xrbn bn cm 0 rhigh w=0.5u l=30u b=0
rsbp cbp bp 200
rsbn cbn bn 200
vbuf bp bn dc 0 ac 1
xbuf bp bn bo 0 0 0 0 0 vdd vdd 0 buffer
xbload bo 0 cap_cmim w=5.72u l=5.72u

.endif

.control
set noaskquit

* noise of the held copy
if which = 1
  noise v(dip, din) vcorei dec 5 1k 20g 1
  setplot noise1
  write div2_noise.raw
end

* Put DIV16's CMOS output at half the supply, where its crossing is, since the converter's
* offset leaves it railed at a zero input.
if which = 2
  let half = 0
  op
  let half = v(vdd)/2
  destroy all
  dc vpre -0.1 0.1 0.5m
  meas dc trip16 when v(xfix.ck800)=$&half cross=1
  alter vpre dc = $&trip16
  destroy all
  noise v(xfix.ck800) vpre dec 5 1k 20g 1
  setplot noise1
  write div16_noise.raw
end

* The buffer's output feeds its coupled inverter's bias, which holds every stage at its crossing.
if which = 3
  noise v(bo) vbuf dec 5 1k 20g 1
  setplot noise1
  write buffer_noise.raw
end
rusage totcputime
.endc
.end
