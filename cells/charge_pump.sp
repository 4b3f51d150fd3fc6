* current-steering charge pump
.subckt charge_pump up upb dn dnb vctrl preset icp0 icp1 ibias vdd vss

* bias diode for the 50 uA from the bias block
xbias ibias ibias sbias vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xbiass sbias vdd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code and preset decode, preset stops both sources
xpinv preset presetb vdd vss charge_pump_inv
xnand0 icp0 presetb nand0 vdd vss charge_pump_nand2
xen0 nand0 en0 vdd vss charge_pump_inv
xnand1 icp1 presetb nand1 vdd vss charge_pump_nand2
xen1 nand1 en1 vdd vss charge_pump_inv

* dn sink, 50 uA units: four fixed, one on icp0, two on icp1
* The units are wide so they stay saturated at vctrl 0.3 V at ss_hot. At 8 um the dn current
* followed its drain voltage there, and the replica no longer matched the pump.
xdn4 ndn ibias sdn4 vss sg13_lv_nmos w=16u l=2u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdn4s sdn4 presetb vss vss sg13_lv_nmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn1 ndn ibias sdn1 vss sg13_lv_nmos w=16u l=2u m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdn1s sdn1 en0 vss vss sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn2 ndn ibias sdn2 vss sg13_lv_nmos w=16u l=2u m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdn2s sdn2 en1 vss vss sg13_lv_nmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* up source, same units on the replica-set gate line vbp
xup4 nup vbp sup4 vdd sg13_lv_pmos w=30u l=1u ng=3 m=4 as=10.2p ad=10.2p ps=62.04u pd=62.04u
xup4s sup4 preset vdd vdd sg13_lv_pmos w=8u l=0.13u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xup1 nup vbp sup1 vdd sg13_lv_pmos w=30u l=1u ng=3 m=1 as=10.2p ad=10.2p ps=62.04u pd=62.04u
xup1s sup1 nand0 vdd vdd sg13_lv_pmos w=8u l=0.13u m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xup2 nup vbp sup2 vdd sg13_lv_pmos w=30u l=1u ng=3 m=2 as=10.2p ad=10.2p ps=62.04u pd=62.04u
xup2s sup2 nand1 vdd vdd sg13_lv_pmos w=8u l=0.13u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* local switch drivers, two stages so the pfd sees about 4 fF a pin
xdup1 up upn vdd vss charge_pump_inv
xdup2 upn upl vdd vss charge_pump_inv wn=2u wp=4u
xdupb1 upb upbn vdd vss charge_pump_inv
xdupb2 upbn upbl vdd vss charge_pump_inv wn=2u wp=4u
xddn1 dn dnn vdd vss charge_pump_inv
xddn2 dnn dnl vdd vss charge_pump_inv wn=2u wp=4u
xddnb1 dnb dnbn vdd vss charge_pump_inv
xddnb2 dnbn dnbl vdd vss charge_pump_inv wn=2u wp=4u

* steering gates, transmission gates because vctrl spans 0.3 to 0.9 V
xsupv nup vctrl upl upbl vdd vss charge_pump_tg
xsupd nup dump upbl upl vdd vss charge_pump_tg
xsdnv ndn vctrl dnl dnbl vdd vss charge_pump_tg
xsdnd ndn dump dnbl dnl vdd vss charge_pump_tg

* dump node held at vctrl, the capacitor carries the short unbalanced pulses
xbuf vctrl dump dump ibias vbpt vdd vss charge_pump_ota
xcdump dump vss cap_cmim w=36u l=36u

* replica unit at vctrl, its amplifier sets vbp so up matches dn
xrup rpd vbp srp vdd sg13_lv_pmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=62.04u pd=62.04u
xrups srp vss vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrsp rpd vrep vdd vss vdd vss charge_pump_tg wn=1.4u wp=2.8u
xrsn vrep rnd vdd vss vdd vss charge_pump_tg wn=1.4u wp=2.8u
xrdn rnd ibias srn vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrdns srn vdd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 20 kOhm to vctrl sets the replica node impedance. The replica's imbalance is the amplifier
* offset over this resistor, so it is as large as stability allows (40 kOhm rings).
* It returns to vctrl and not to dump because dump leaves vctrl during long one-sided pulses.
xrrep vrep vctrl vss rppd w=1u l=76u b=0
xamp vrep vctrl vbp ibias vbpt vdd vss charge_pump_ota
xcbp vbp vdd cap_cmim w=36u l=36u

* pmos tail bias, 20 uA
xtbn vbpt ibias stb vss sg13_lv_nmos w=6.4u l=2u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xtbns stb vdd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtbp vbpt vbpt vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* preset reference, 0.465 of vdd at about 20 uA
* 0.53 V at ss_hot, where the bands covering 3.12 to 3.28 GHz reach as far up as down
xrtop vdd vpre vss rhigh w=1u l=23u b=0
xrbot vpre vss vss rhigh w=1u l=20u b=0
xspre vctrl vpre preset presetb vdd vss charge_pump_tg wn=1u wp=1u

* wire estimates
xwnup nup vss cparasitic c=15f
xwndn ndn vss cparasitic c=15f
xwdump dump vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f
xwvrep vrep vss cparasitic c=5f
xwupl upl vss cparasitic c=5f
xwupbl upbl vss cparasitic c=5f
xwdnl dnl vss cparasitic c=5f
xwdnbl dnbl vss cparasitic c=5f
xwvpre vpre vss cparasitic c=5f
.ends charge_pump

* complementary-input transconductor for the 0.3 to 0.9 V common mode
.subckt charge_pump_ota inp inn out bn bp vdd vss

* nmos pair, 20 uA tail, works above about 0.5 V
xnt tn bn vss vss sg13_lv_nmos w=6.4u l=2u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xn1 dn1 inp tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out inn tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 dn1 dn1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 out dn1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos pair, 20 uA tail, works below about 0.6 V, bulk on the tail node.
* The pair is narrow and long so the tail sits near 0.9 V at 0.3 V input, which keeps xp2 saturated
* against the 0.65 V output, and its output resistance keeps the offset at 0.3 V within a few mV.
xpt tp bp vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp1 dp1 inp tp tp sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 out inn tp tp sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 dp1 dp1 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 out dp1 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
xwtn tn vss cparasitic c=2f
xwtp tp vss cparasitic c=2f
xwout out vss cparasitic c=5f
.ends charge_pump_ota

* transmission gate, on when gn is high
.subckt charge_pump_tg a b gn gp vdd vss wn=8u wp=16u
xn a gn b vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a gp b vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends charge_pump_tg

* gates
.subckt charge_pump_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends charge_pump_inv

.subckt charge_pump_nand2 a b y vdd vss
xna y a m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends charge_pump_nand2
