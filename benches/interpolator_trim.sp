interpolator trim steps, outputs loaded by the buffers' input capacitance
.options method=trap
.param freq=1.6g cm=0.9 amp=0.25 ramp=2n
.param code0=8 code1=8 code2=8 code3=8 code4=8 code5=8 code6=8 code7=8

vsup vdd 0 {vdd}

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
* trim sweeps of cell 1 (45 degrees) and cell 0 (0 degrees), the others at code 8
* vectors die with each new plot, so running results are kept in shell variables
set lsbmin = 1000
set lsbmax = -1000
foreach cell 1 0
  set previous = none
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code{$cell}=$code
    reset

    * run past the last edge read, near 3.3 ns
    tran 6p 3.75n 0 6p
    let period = 625p
    let sum = 0
    foreach j 0 1
      let tstart = 2.5n + $j*period
      meas tran tref when v(ip)=v(in) rise=1 td=$&tstart > /dev/null
      let tsearch = tref + ($cell*45 - 22.5)/360*period
      meas tran tout when v(op{$cell})=v(on{$cell}) rise=1 td=$&tsearch > /dev/null
      let sum = sum + 360*(tout - tref)/period
    end
    let phase = sum/2
    echo "interp_c{$cell}_code{$code}_deg = $&phase"
    if $code > 0
      let step = phase - $previous
      if step < $lsbmin
        set lsbmin = "$&step"
      end
      if step > $lsbmax
        set lsbmax = "$&step"
      end
    end
    set previous = "$&phase"
    destroy all
  end
  alterparam code{$cell}=8
end
let monotonic = 0
if $lsbmin > 0
  let monotonic = 1
end
echo "interp_lsb_min_deg = $lsbmin"
echo "interp_lsb_max_deg = $lsbmax"
echo "interp_monotonic = $&monotonic"
.endc
.end
