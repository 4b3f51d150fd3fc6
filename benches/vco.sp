vco tuning, amplitude, power and device voltages
.options method=trap

* supply and bias reference
vsup vdd 0 dc {vdd}
iref vdd ibias dc 50u

* control voltage through the loop filter, 100 kOhm standing in for the pump
vtune tune 0 dc 0.6
rtune tune vctrl 100k
xfilter vctrl filtermid 0 loop_filter

* band code
vb0 band0 0 dc 0
vb1 band1 0 dc 0
vb2 band2 0 dc 0
vb3 band3 0 dc 0

* oscillator, coil and divider input load
xvco outp outn vctrl band0 band1 band2 band3 ibias vdd 0 ct vco
xcoil outp outn ct coil
xloadp outp 0 cap_cmim w=5.77u l=5.77u
xloadn outn 0 cap_cmim w=5.77u l=5.77u

* start with a 20 mV imbalance
.ic v(outp)=1.01 v(outn)=0.99

.control
* results and the control voltage list
let supply = 0
let freq = vector(96)
let vlist = vector(6)
let vlist[0] = 0.3
let vlist[1] = 0.45
let vlist[2] = 0.6
let vlist[3] = 0.75
let vlist[4] = 0.84
let vlist[5] = 0.9
let vpair = 0
let vvar = 0
let vswitch = 0
let ampmin = 10
let ampmax = 0
let amplitude = 0
let power = 0
let tankcm = 0
let dead = 0

* read the corner supply for the band drivers
op
let supply = v(vdd)
destroy all

* sweep bands and control voltage
let band = 0
while band < 16
  set bs = "$&band"

  * set the band code bits
  let k = 0
  while k < 4
    let level = (floor(band/2^k) - 2*floor(band/2^(k+1)))*supply
    set ks = "$&k"
    alter vb{$ks} dc = $&level
    let k = k + 1
  end
  echo "running band $bs"

  let j = 0
  while j < 6
    let vc = vlist[j]
    alter vtune dc = $&vc
    tran 6.25p 12n 0 6.25p

    * The first 6 ns are skipped because the kick and the start-up settle there.
    * Measurements are silenced so that only the figures reach the log.
    meas tran app pp v(outp) from=6n to=12n > /dev/null

    * frequency from 12 periods, zero where nothing oscillates
    let f = 0
    if app > 0.05
      let vd = v(outp) - v(outn)
      meas tran tper trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=13 > /dev/null
      let f = 12/tper/1e9
    else
      let dead = dead + 1
    end
    let idx = band*6 + j
    let freq[idx] = f
    let mv = vc*1000
    set mvs = "$&mv"
    echo "f_b{$bs}_v{$mvs} = $&f"
    echo "band $bs at $mvs mV swings $&app V"

    * swing range and the figures at band 8, 0.6 V
    if app < ampmin
      let ampmin = app
    end
    if app > ampmax
      let ampmax = app
    end
    if band = 8
      if j = 2
        let cm = (v(outp) + v(outn))/2
        meas tran cmavg avg cm from=6n to=12n > /dev/null
        meas tran iavg avg i(vsup) from=6n to=12n > /dev/null
        let amplitude = app
        let tankcm = cmavg
        * power includes the 50 uA reference
        let power = -iavg*supply*1000
      end
    end

    * track the largest voltage across any terminal pair
    let np = v(outp)
    let nn = v(outn)
    let ns = v(xvco.src)
    let nc = v(vctrl)
    let d1 = abs(np - nn)
    let d2 = abs(np - ns)
    let d3 = abs(nn - ns)
    let d4 = abs(np)
    let d5 = abs(nn)
    let d6 = abs(ns)
    foreach name d1 d2 d3 d4 d5 d6
      meas tran worst max $name from=6n to=12n > /dev/null
      if worst > vpair
        let vpair = worst
      end
    end

    let e1 = abs(np - nc)
    let e2 = abs(nn - nc)
    let e3 = abs(nc)
    foreach name d4 d5 e1 e2 e3
      meas tran worst max $name from=6n to=12n > /dev/null
      if worst > vvar
        let vvar = worst
      end
    end

    foreach bit 0 1 2 3
      let pa = v(xvco.xbit{$bit}.plate_a)
      let pb = v(xvco.xbit{$bit}.plate_b)
      let pg = v(xvco.xbit{$bit}.gate)
      let s1 = abs(pa - pg)
      let s2 = abs(pb - pg)
      let s3 = abs(pa - pb)
      let s4 = abs(pa)
      let s5 = abs(pb)
      let s6 = abs(pg)
      foreach name s1 s2 s3 s4 s5 s6
        meas tran worst max $name from=6n to=12n > /dev/null
        if worst > vswitch
          let vswitch = worst
        end
      end
    end

    destroy all
    let j = j + 1
  end
  let band = band + 1
end

* gain per band over 0.3 to 0.84 V and the local slope extremes
let kvmin = 1e9
let kvmax = 0
let slopemax = 0
let slopemin = 1e9
let band = 0
while band < 16
  let base = band*6
  let kv = (freq[base+4] - freq[base])/0.54*1000
  if kv < kvmin
    let kvmin = kv
  end
  if kv > kvmax
    let kvmax = kv
  end
  let j = 0
  while j < 5
    let slope = (freq[base+j+1] - freq[base+j])/(vlist[j+1] - vlist[j])*1000
    if j < 4
      if slope > slopemax
        let slopemax = slope
      end
    end
    if slope < slopemin
      let slopemin = slope
    end
    let j = j + 1
  end
  let band = band + 1
end

* overlap of adjacent bands over 0.3 to 0.84 V
let overlap = 1e9
let overlapmhz = 1e9
let band = 0
while band < 15
  let base = band*6
  let span = freq[base+4] - freq[base]
  let shared = freq[base+4] - freq[base+6]
  let share = shared/span*100
  if share < overlap
    let overlap = share
  end
  if shared*1000 < overlapmhz
    let overlapmhz = shared*1000
  end
  let band = band + 1
end

let fmin = freq[0]
let fmax = freq[94]
let fmax9 = freq[95]

* report
echo "vco_fmin_ghz = $&fmin"
echo "vco_fmax_ghz = $&fmax"
echo "vco_fmax_v900_ghz = $&fmax9"
echo "kvco_min_mhz_per_v = $&kvmin"
echo "kvco_max_mhz_per_v = $&kvmax"
echo "kvco_local_max_mhz_per_v = $&slopemax"
echo "kvco_local_min_mhz_per_v = $&slopemin"
echo "band_overlap_pct = $&overlap"
echo "band_overlap_min_mhz = $&overlapmhz"
echo "amplitude_v = $&amplitude"
echo "amplitude_min_v = $&ampmin"
echo "amplitude_max_v = $&ampmax"
echo "vco_power_mw = $&power"
echo "tank_cm_v = $&tankcm"
echo "vmax_pair_v = $&vpair"
echo "vmax_varactor_v = $&vvar"
echo "vmax_switch_v = $&vswitch"
echo "vco_dead_points_count = $&dead"
.endc
.end
