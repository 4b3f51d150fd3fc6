bias operating point after a supply ramp
.options method=trap

* supply ramp, enable tied to the supply
vsr vr 0 pwl(0 0 0.1u 0 1.1u {vdd})
xbias vr r1 r2 r3 r4 vr 0 bias

* outputs into mirror diodes like the blocks they feed
vicp r1 l1 0
xl1 l1 l1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 r2 r2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 r3 r3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 r4 r4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
tran 2n 4u

* node voltages at the end, as seeds for larger decks
foreach node a b e2 vg vbg dl tail nb
  meas tran v_$node find v(xbias.$node) at=4u
end

* pump bias current, which the pump bench takes as an ideal 50 uA
meas tran i_cp_ua find i(vicp) at=4u > /dev/null
let bias_i_cp_ua = i_cp_ua*1e6
echo "bias_i_cp_ua = $&bias_i_cp_ua"

.endc
.end
