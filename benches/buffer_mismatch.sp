cml to cmos buffer pair on swapped inputs at mid code, one mismatch sample
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* feed the pins as one interpolator output pair, as in the buffer bench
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

* buffers k and k+4 at code 32, b on the same nets reversed, each into 50 fF
xbufa ip in oa 0 0 0 0 0 vdd vdd 0 buffer
xbufb in ip ob 0 0 0 0 0 vdd vdd 0 buffer
xloada oa 0 cap_cmim w=5.72u l=5.72u
xloadb ob 0 cap_cmim w=5.72u l=5.72u

.control

* Each buffer's duty loop settles with a time constant of 2 to 8 ns over the
* corners, so five cycles are read from 40 ns.
echo "progress: buffer pair at code 32, read from 40 ns"
tran 2p 44.5n 0 2p
let period = 625p
let half = 0.5*v(vdd)[0]
let bad = 0
let higha = 0
let highb = 0
let pair = 0

* time each cycle's edges, b's rise half a period after a's
foreach j 0 1 2 3 4
  let tstart = 40n + $j*period
  let tra = -1
  let tfa = -1
  let trb = -1
  let tfb = -1
  meas tran tra when v(oa)=$&half rise=1 td=$&tstart > /dev/null
  meas tran tfa when v(oa)=$&half fall=1 td=$&tra > /dev/null
  meas tran trb when v(ob)=$&half rise=1 td=$&tra > /dev/null
  meas tran tfb when v(ob)=$&half fall=1 td=$&trb > /dev/null
  if (tra < tstart) or (tfa < tra) or (trb < tra) or (tfb < trb)
    let bad = 1
  end
  let higha = higha + tfa - tra
  let highb = highb + tfb - trb
  let pair = pair + trb - tra - period/2
end

* report duties and the pair's delay difference
let dutya = 100*higha/(5*period)
let dutyb = 100*highb/(5*period)
let signed = 1e12*pair/5
let magnitude = abs(signed)
if bad
  echo "error: no output edge"
  echo "buffer_mismatch_duty_pct = nan"
  echo "buffer_mismatch_duty_b_pct = nan"
  echo "buffer_pair_delay_ps = nan"
  echo "buffer_pair_delay_signed_ps = nan"
else
  echo "buffer_mismatch_duty_pct = $&dutya"
  echo "buffer_mismatch_duty_b_pct = $&dutyb"
  echo "buffer_pair_delay_ps = $&magnitude"
  echo "buffer_pair_delay_signed_ps = $&signed"
end
.endc
.end
