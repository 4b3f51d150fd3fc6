cml to cmos buffer into 50 fF
.options method=trap
.param freq=1.6g amp=0.115 ramp=1n

vsup vdd 0 {vdd}
vrep vddr 0 {vdd}

* input common mode at the trip point of a replica inverter, as the interpolator makes it
xrepp rep rep vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrepn rep rep 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* differential sine as the interpolator delivers it, 200 Ohm per side
bip sip 0 v = v(rep) + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bin sin 0 v = v(rep) - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
rip sip ip 200
rin sin in 200

xdut ip in o vdd 0 buffer
xload o 0 cap_cmim w=5.72u l=5.72u

.control
let period = 625p
let omega = 2*pi*1.6e9
tran 2p 8n 0 2p

* duty over five cycles
let high = 0
foreach j 0 1 2 3 4
  let tstart = 4n + $j*period
  meas tran trise when v(o)=0.6 rise=1 td=$&tstart
  meas tran tfall when v(o)=0.6 fall=1 td=$&trise
  let high = high + tfall - trise
end
let duty = 100*high/(5*period)
echo "buffer_duty_pct = $&duty"

* delay from the input crossing to the output rising edge
meas tran tcross when v(ip)=v(in) rise=1 td=4n
meas tran tout when v(o)=0.6 rise=1 td=$&tcross
let delay = 1e12*(tout - tcross)
echo "buffer_delay_ps = $&delay"

* rise time, 20 to 80 percent
meas tran t20 when v(o)=0.24 rise=1 td=4n
meas tran t80 when v(o)=0.96 rise=1 td=$&t20
let rise = 1e12*(t80 - t20)
echo "buffer_rise_ps = $&rise"

* input capacitance of each input from its fundamental current
foreach pin ip in
  let current = (v(s{$pin}) - v({$pin}))/200
  let voltage = v({$pin}) - v(rep)
  let isn = current*sin(omega*time)
  let icn = current*cos(omega*time)
  let vsn = voltage*sin(omega*time)
  let vcn = voltage*cos(omega*time)
  meas tran ia integ isn from=4n to=7.125n
  meas tran ib integ icn from=4n to=7.125n
  meas tran va integ vsn from=4n to=7.125n
  meas tran vb integ vcn from=4n to=7.125n
  let cin = 1e15*(ib*va - ia*vb)/(va^2 + vb^2)/omega
  let cin{$pin} = cin
  echo "buffer_cin_{$pin}_ff = $&cin"
end
let cin = (cinip + cinin)/2
echo "buffer_cin_ff = $&cin"

* supply power into the load
meas tran isup avg i(vsup) from=4n to=7.125n
let power = -1e6*isup*v(vdd)[0]
echo "buffer_power_uw = $&power"

* duty with 30 percent less input
alterparam amp=0.0805
reset
tran 2p 8n 0 2p
let period = 625p
let high = 0
foreach j 0 1 2 3 4
  let tstart = 4n + $j*period
  meas tran trise when v(o)=0.6 rise=1 td=$&tstart
  meas tran tfall when v(o)=0.6 fall=1 td=$&trise
  let high = high + tfall - trise
end
let duty = 100*high/(5*period)
echo "buffer_duty_low_amp_pct = $&duty"
.endc
.end
