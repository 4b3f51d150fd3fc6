* vctrl window comparators
.subckt vctrl_window mid low high vdd vss

* divide vdd for both thresholds, one rhigh width so the ratio holds at every corner
* The thresholds are 0.2 and 0.78 of vdd, because the pump's compliance follows vdd too.
* The taps sit at 0.2069 and 0.7743 to cancel the comparators' own offset of about 8 mV
* outward, which comes from their output stages. About 2 uA.
XRbot refl vss vss rhigh w=1u l=86.9u b=0
XRmid refh refl vss rhigh w=1u l=238.3u b=0
XRtop vdd refh vss rhigh w=1u l=94.8u b=0

* set about 1 uA from vdd across an rhigh, so no bias input is needed
XRbias vdd nb vss rhigh w=1u l=420u b=0
XMnb nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror one unit into a pmos diode for the low comparator's tail and load
XMpn pb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* compare mid with refh, an nmos pair because both sit near 0.9 V
* tail, one unit of the 1 uA reference
XMht htail nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Keep the pair small and its loads diode-connected, so mid sees a few fF with no Miller gain.
* The loads and mirrors are four times the pair's area because their gm matches the pair's
* in weak inversion, so their mismatch reaches the threshold at full weight.
XMh1 ha mid htail vss sg13_lv_nmos w=0.7u l=0.7u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMh2 hb refh htail vss sg13_lv_nmos w=0.7u l=0.7u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMh3 ha ha vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh4 hb hb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* turn the two currents into one output, mid's side against a mirror of refh's side
XMh5 hc hb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh6 ho ha vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh7 hc hc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh8 ho hc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* add about 5 mV of hysteresis, a weak sink on mid's side while high is asserted
XMhs ha high hhys vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMhm hhys nb vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* square up, the long first inverter limits crowbar current while ho crosses slowly
Xhinv1 ho hx vdd vss vctrl_window_inv wn=0.5u wp=1u len=1u
Xhinv2 hx high vdd vss vctrl_window_inv wn=0.5u wp=1u len=0.13u

* compare mid with refl, a pmos pair because both sit near 0.25 V
* tail, loads and output mirror as in the high comparator
XMlt ltail pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl1 la mid ltail vdd sg13_lv_pmos w=0.7u l=0.7u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMl2 lb refl ltail vdd sg13_lv_pmos w=0.7u l=0.7u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMl3 la la vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4 lb lb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl5 lc lb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl6 lo la vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl7 lc lc vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl8 lo lc vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* add about 5 mV of hysteresis, a weak source on mid's side while low is asserted
XMls la lxb lhys vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlm lhys pb vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* square up, three inverters since lo falls when mid is low
Xlinv1 lo lx vdd vss vctrl_window_inv wn=0.5u wp=1u len=1u
Xlinv2 lx lxb vdd vss vctrl_window_inv wn=0.5u wp=1u len=0.13u
Xlinv3 lxb low vdd vss vctrl_window_inv wn=0.5u wp=1u len=0.13u

* wire estimates, mid's own route is in the loop filter
XCrl refl vss cparasitic c=2f
XCrh refh vss cparasitic c=2f
XCnb nb vss cparasitic c=2f
XCpb pb vss cparasitic c=2f
XCho ho vss cparasitic c=1f
XClo lo vss cparasitic c=1f
XChi high vss cparasitic c=2f
XClw low vss cparasitic c=2f
.ends vctrl_window

.subckt vctrl_window_inv a y vdd vss wn=0.5u wp=1u len=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends vctrl_window_inv
