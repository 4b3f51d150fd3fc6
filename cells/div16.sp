* divide-by-16 feedback divider

* CML latch, tracks when ckp is high
* div2 carries a copy of this latch as its Q dummy (div2_dummy_latch), so change both together.
.subckt div16_latch dp dn qp qn ckp ckn nbias vdd vss
* tail, 250 uA, five mirror units
XMt tail nbias vss vss sg13_lv_nmos w=10u l=0.26u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
* clock pair, wide so that 0.2 Vpp per side still steers the tail
XMc1 track ckp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMc2 hold ckn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
* track pair
XMd1 qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMd2 qp dn track vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* regenerative pair, twice the track pair for the same reason
XMl1 qn qp hold vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMl2 qp qn hold vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
* loads, 1.6 kOhm for 0.4 V swing at 1.0 V common mode
XRp vdd qp vss rppd w=1u l=6u b=0
XRn vdd qn vss rppd w=1u l=6u b=0
* wire estimates
XCt tail vss cparasitic c=2f
XCtr track vss cparasitic c=1f
XCh hold vss cparasitic c=1f
XCqp qp vss cparasitic c=4f
XCqn qn vss cparasitic c=4f
.ends div16_latch

* CML divide-by-two, the part of div16 that loads div2
.subckt div16_prescaler ip in op on nbias vdd vss
Xmaster bn bp op on ip in nbias vdd vss div16_latch
Xslave op on bp bn in ip nbias vdd vss div16_latch
.ends div16_prescaler

* CML to CMOS, symmetric OTA with a push-pull output
.subckt div16_cmos ip in y nbias vdd vss
* tail, 100 uA
XMt tail nbias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XM1 left ip tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 right in tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS diodes and mirrors
XP1 left left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 right right vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3 turn left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 out right vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS mirror turns the left branch around
XN3 turn turn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4 out turn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* square up
Xinv out y vdd vss div16_inv wn=1u wp=2u
* wire estimates
XCt tail vss cparasitic c=1f
XCl left vss cparasitic c=1f
XCr right vss cparasitic c=1f
XCu turn vss cparasitic c=1f
XCo out vss cparasitic c=2f
.ends div16_cmos

.subckt div16_inv a y vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends div16_inv

* TSPC flip-flop wired as a toggle, q inverts at each rising clk
* x and the foot of its pull-down are ports so that div16 can force x for its reset.
.subckt div16_tspc clk q x foot vdd vss
* precharge stage, x = not q while clk is low
XMp1 a q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 x clk a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1 x q foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* evaluate stage
XMp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 y x b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3 b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output stage, pull-down at 2 um because the release ripple runs through falling q
XMp4 q y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn4 q clk c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn5 c y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire estimates
XCx x vss cparasitic c=1f
XCy y vss cparasitic c=1f
XCq q vss cparasitic c=2f
.ends div16_tspc

.subckt div16 ip in rst fb tap200 ibias vdd vss
* bias diode, 50 uA in, one mirror unit
XMb ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* divide 1.6 GHz to 800 MHz
Xpre ip in p800 n800 ibias vdd vss div16_prescaler
Xcmos p800 n800 ck800 ibias vdd vss div16_cmos

* divide 800 MHz to 100 MHz
Xt400 ck800 q400 x400 foot400 vdd vss div16_tspc
* clock inverters at 1 um / 2 um to shorten the ripple from ck800 to fb
Xi400 q400 ck400 vdd vss div16_inv wn=1u wp=2u
Xt200 ck400 q200 x200 vss vdd vss div16_tspc
Xi200 q200 ck200 vdd vss div16_inv wn=1u wp=2u
Xt100 ck200 q100 x100 vss vdd vss div16_tspc

* invert rst
Xirst rst rstb vdd vss div16_inv wn=0.5u wp=1u

* hold q400 and q200 high and q100 low in reset
* From this state the first ck800 rise after release ripples through all three stages and
* raises fb and tap200 together. t400 keeps its clock in reset, so its x is forced high with
* the pull-down opened, and q400 is reloaded high at every ck800 rise without a fight.
XMr400 foot400 rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs400 x400 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ck400 and ck200 sit low in reset, so q200 and q100 can be held directly
XMs200 q200 rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr100 q100 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fb and tap200 buffers, 10 fF each
* tap200 follows ck200, not q200, so that it is low in reset
Xtapa ck200 tapb vdd vss div16_inv wn=0.5u wp=1u
Xtapb tapb tap200 vdd vss div16_inv wn=1u wp=2u
Xfba q100 fbb vdd vss div16_inv wn=0.5u wp=1u
Xfbb fbb fb vdd vss div16_inv wn=1u wp=2u

* wire estimates
XCb ibias vss cparasitic c=5f
XC800 ck800 vss cparasitic c=3f
XC400 ck400 vss cparasitic c=3f
XC200 ck200 vss cparasitic c=3f
XCtb tapb vss cparasitic c=1f
XCfb fbb vss cparasitic c=1f
XCrst rst vss cparasitic c=5f
XCrstb rstb vss cparasitic c=2f
.ends div16
