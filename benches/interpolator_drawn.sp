interpolator alone, phase spacing at mid trim codes
.options method=trap
.param freq=1.6g cm=0.9 amp=0.25 ramp=2n

vsup vdd 0 {vdd}

* drive the inputs in quadrature through 200 Ohm, as DIV2 does; the raised-cosine start keeps the output bias nodes at their dc level
bip sip 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bqp sqp 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - pi/2)
bin sin 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - pi)
bqn sqn 0 v = cm + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time - 3*pi/2)
rip sip ip 200
rqp sqp qp 200
rin sin in 200
rqn sqn qn 200

* set every cell to code 8, bit 3 high and bits 0 to 2 low
vhigh high 0 {vdd}
xdut ip in qp qn
+ 0 0 0 high 0 0 0 high 0 0 0 high 0 0 0 high
+ 0 0 0 high 0 0 0 high 0 0 0 high 0 0 0 high
+ op0 op1 op2 op3 op4 op5 op6 op7 on0 on1 on2 on3 on4 on5 on6 on7 vdd 0 interpolator

* load every port with one buffer input, about 17 fF (buffer bench at tt)
xlp0 op0 0 cap_cmim w=3.3u l=3.3u
xlp1 op1 0 cap_cmim w=3.3u l=3.3u
xlp2 op2 0 cap_cmim w=3.3u l=3.3u
xlp3 op3 0 cap_cmim w=3.3u l=3.3u
xlp4 op4 0 cap_cmim w=3.3u l=3.3u
xlp5 op5 0 cap_cmim w=3.3u l=3.3u
xlp6 op6 0 cap_cmim w=3.3u l=3.3u
xlp7 op7 0 cap_cmim w=3.3u l=3.3u
xln0 on0 0 cap_cmim w=3.3u l=3.3u
xln1 on1 0 cap_cmim w=3.3u l=3.3u
xln2 on2 0 cap_cmim w=3.3u l=3.3u
xln3 on3 0 cap_cmim w=3.3u l=3.3u
xln4 on4 0 cap_cmim w=3.3u l=3.3u
xln5 on5 0 cap_cmim w=3.3u l=3.3u
xln6 on6 0 cap_cmim w=3.3u l=3.3u
xln7 on7 0 cap_cmim w=3.3u l=3.3u

.control
set num_threads=1
let period = 625p

* measure five cycles after the start
echo "progress: transient"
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
  let ph{$k} = sum/5
  echo "progress: phase $k measured"
end

* take the largest error over the eight gaps, wrapping at 360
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
echo "spacing_error_deg = $&spacing"
.endc
.end
