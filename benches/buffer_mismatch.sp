cml to cmos buffer duty at mid code, one mismatch sample
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* feed each input as an interpolator output, as in the buffer bench
bsp sp 0 v = 0.9 + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bsn sn 0 v = 0.9 - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
rsp sp cp 200
rsn sn cn 200
xcp cp ip cap_cmim w=8u l=8u
xcn cn in cap_cmim w=8u l=8u
xrbp ip cm 0 rhigh w=0.5u l=30u b=0
xrbn in cm 0 rhigh w=0.5u l=30u b=0
xcwp ip 0 cparasitic c=10f
xcwn in 0 cparasitic c=10f

* set code 16
vt4 t4 0 {vdd}

xdut ip in o 0 0 0 0 t4 vdd 0 buffer
xload o 0 cap_cmim w=5.72u l=5.72u

.control
echo "progress: mid code under mismatch"
tran 2p 7.8n 0 2p
let period = 625p
let half = 0.5*v(vdd)[0]
let bad = 0
let high = 0
foreach j 0 1 2 3 4
  let tstart = 4n + $j*period
  let trise = -1
  let tfall = -1
  meas tran trise when v(o)=$&half rise=1 td=$&tstart > /dev/null
  meas tran tfall when v(o)=$&half fall=1 td=$&trise > /dev/null
  if (trise < tstart) or (tfall < trise)
    let bad = 1
  end
  let high = high + tfall - trise
end
let duty = 100*high/(5*period)
if bad
  echo "error: no output edge"
  echo "buffer_mismatch_duty_pct = nan"
else
  echo "buffer_mismatch_duty_pct = $&duty"
end
.endc
.end
