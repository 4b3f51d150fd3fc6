interpolator with eight buffers, phases, amplitudes and power at mid codes
.options method=trap
.param freq=1.6g cm=0.9 amp=0.25 ramp=2n
.param code0=8 code1=8 code2=8 code3=8 code4=8 code5=8 code6=8 code7=8

* supplies, interpolator and buffers apart
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}

* quadrature sources through 200 Ohm; the raised-cosine start keeps the output bias nodes at their dc level
bip sip 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bqp sqp 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - pi/2)
bin sin 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - pi)
bqn sqn 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - 3*pi/2)
rip sip ip 200
rqp sqp qp 200
rin sin in 200
rqn sqn qn 200

* trim codes, bit i of code k on trim(4k+i)
vt0 trim0 0 {vdd*(floor(code0/1)-2*floor(code0/2))}
vt1 trim1 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vt2 trim2 0 {vdd*(floor(code0/4)-2*floor(code0/8))}
vt3 trim3 0 {vdd*(floor(code0/8)-2*floor(code0/16))}
vt4 trim4 0 {vdd*(floor(code1/1)-2*floor(code1/2))}
vt5 trim5 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vt6 trim6 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
vt7 trim7 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
vt8 trim8 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
vt9 trim9 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vt10 trim10 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
vt11 trim11 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
vt12 trim12 0 {vdd*(floor(code3/1)-2*floor(code3/2))}
vt13 trim13 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
vt14 trim14 0 {vdd*(floor(code3/4)-2*floor(code3/8))}
vt15 trim15 0 {vdd*(floor(code3/8)-2*floor(code3/16))}
vt16 trim16 0 {vdd*(floor(code4/1)-2*floor(code4/2))}
vt17 trim17 0 {vdd*(floor(code4/2)-2*floor(code4/4))}
vt18 trim18 0 {vdd*(floor(code4/4)-2*floor(code4/8))}
vt19 trim19 0 {vdd*(floor(code4/8)-2*floor(code4/16))}
vt20 trim20 0 {vdd*(floor(code5/1)-2*floor(code5/2))}
vt21 trim21 0 {vdd*(floor(code5/2)-2*floor(code5/4))}
vt22 trim22 0 {vdd*(floor(code5/4)-2*floor(code5/8))}
vt23 trim23 0 {vdd*(floor(code5/8)-2*floor(code5/16))}
vt24 trim24 0 {vdd*(floor(code6/1)-2*floor(code6/2))}
vt25 trim25 0 {vdd*(floor(code6/2)-2*floor(code6/4))}
vt26 trim26 0 {vdd*(floor(code6/4)-2*floor(code6/8))}
vt27 trim27 0 {vdd*(floor(code6/8)-2*floor(code6/16))}
vt28 trim28 0 {vdd*(floor(code7/1)-2*floor(code7/2))}
vt29 trim29 0 {vdd*(floor(code7/2)-2*floor(code7/4))}
vt30 trim30 0 {vdd*(floor(code7/4)-2*floor(code7/8))}
vt31 trim31 0 {vdd*(floor(code7/8)-2*floor(code7/16))}

xdut ip in qp qn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7 on0 on1 on2 on3 on4 on5 on6 on7 vdd 0 interpolator

* eight buffers at mid trim code, each into 50 fF
xbuf0 op0 on0 o0 0 0 0 0 0 vddb vddb 0 buffer
xbuf1 op1 on1 o1 0 0 0 0 0 vddb vddb 0 buffer
xbuf2 op2 on2 o2 0 0 0 0 0 vddb vddb 0 buffer
xbuf3 op3 on3 o3 0 0 0 0 0 vddb vddb 0 buffer
xbuf4 op4 on4 o4 0 0 0 0 0 vddb vddb 0 buffer
xbuf5 op5 on5 o5 0 0 0 0 0 vddb vddb 0 buffer
xbuf6 op6 on6 o6 0 0 0 0 0 vddb vddb 0 buffer
xbuf7 op7 on7 o7 0 0 0 0 0 vddb vddb 0 buffer
xl0 o0 0 cap_cmim w=5.72u l=5.72u
xl1 o1 0 cap_cmim w=5.72u l=5.72u
xl2 o2 0 cap_cmim w=5.72u l=5.72u
xl3 o3 0 cap_cmim w=5.72u l=5.72u
xl4 o4 0 cap_cmim w=5.72u l=5.72u
xl5 o5 0 cap_cmim w=5.72u l=5.72u
xl6 o6 0 cap_cmim w=5.72u l=5.72u
xl7 o7 0 cap_cmim w=5.72u l=5.72u

.control
let period = 625p
let omega = 2*pi*1.6e9

* all codes at 8, five cycles after the start
tran 3p 7.2n 0 3p
let t0 = 3.2n
foreach k 0 1 2 3 4 5 6 7
  let sum = 0
  foreach j 0 1 2 3 4
    let tstart = t0 + $j*period
    meas tran tref when v(ip)=v(in) rise=1 td=$&tstart > /dev/null
    let tsearch = tref + ($k*45 - 22.5)/360*period
    meas tran tout when v(op{$k})=v(on{$k}) rise=1 td=$&tsearch > /dev/null
    let sum = sum + 360*(tout - tref)/period
  end
  let phase = sum/5
  let ph{$k} = phase
  let diff = v(op{$k}) - v(on{$k})
  meas tran swing pp diff from=3.2n to=6.325n > /dev/null
  let amplitude = swing/2
  let amp{$k} = amplitude
  echo "interp_phase_{$k}_deg = $&phase"
  echo "interp_amp_{$k}_v = $&amplitude"
end

* spacing error over the eight gaps, wrapping at 360
let gap = vector(8)
let gap[0] = abs(ph1 - ph0 - 45)
let gap[1] = abs(ph2 - ph1 - 45)
let gap[2] = abs(ph3 - ph2 - 45)
let gap[3] = abs(ph4 - ph3 - 45)
let gap[4] = abs(ph5 - ph4 - 45)
let gap[5] = abs(ph6 - ph5 - 45)
let gap[6] = abs(ph7 - ph6 - 45)
let gap[7] = abs(ph0 + 360 - ph7 - 45)
let spacing = vecmax(gap)
echo "interp_spacing_error_deg = $&spacing"
let amps = vector(8)
let amps[0] = amp0
let amps[1] = amp1
let amps[2] = amp2
let amps[3] = amp3
let amps[4] = amp4
let amps[5] = amp5
let amps[6] = amp6
let amps[7] = amp7
let ratio = vecmax(amps)/vecmin(amps)
echo "interp_amp_ratio = $&ratio"

* input capacitance of ip from its fundamental current over five cycles
let iin = (v(sip) - v(ip))/200
let vin = v(ip) - 0.9
let isn = iin*sin(omega*time)
let icn = iin*cos(omega*time)
let vsn = vin*sin(omega*time)
let vcn = vin*cos(omega*time)
meas tran ia integ isn from=3.2n to=6.325n > /dev/null
meas tran ib integ icn from=3.2n to=6.325n > /dev/null
meas tran va integ vsn from=3.2n to=6.325n > /dev/null
meas tran vb integ vcn from=3.2n to=6.325n > /dev/null
let cin = 1e15*(ib*va - ia*vb)/(va^2 + vb^2)/omega
echo "interp_cin_ff = $&cin"

* supply power
meas tran isup avg i(vsup) from=3.2n to=6.325n > /dev/null
meas tran ibuf avg i(vbuf) from=3.2n to=6.325n > /dev/null
let pint = -1e6*isup*v(vdd)[0]
let pbuf = -1e3*ibuf*v(vdd)[0]
echo "interp_power_uw = $&pint"
echo "interp_buffers_power_mw = $&pbuf"
.endc
.end
