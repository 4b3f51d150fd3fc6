* quadrature divide-by-two

* CML latch, tracks when ckp is high
.subckt div2_latch dp dn qp qn ckp ckn nbias vdd vss
* tail, 1 mA, 26 units because it sits at only 0.2 V Vds
XMt tail nbias vss vss sg13_lv_nmos w=52u l=0.26u ng=26 as=17.68p ad=17.68p ps=121.68u pd=121.68u
* clock pair
XMc1 track ckp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
XMc2 hold ckn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
* track pair, 24 um keeps full switching at ss_hot with a 0.3 V tank
XMd1 qn dp track vss sg13_lv_nmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
XMd2 qp dn track vss sg13_lv_nmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
* regenerative pair
XMl1 qn qp hold vss sg13_lv_nmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
XMl2 qp qn hold vss sg13_lv_nmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
* loads, 450 Ohm, common mode near 1.0 V leaves room for the three-high stack
XRp vdd qp vss rppd w=3u l=4.9u b=0
XRn vdd qn vss rppd w=3u l=4.9u b=0
* wire estimates
XCt tail vss cparasitic c=3f
XCtr track vss cparasitic c=2f
XCh hold vss cparasitic c=2f
XCqp qp vss cparasitic c=5f
XCqn qn vss cparasitic c=5f
.ends div2_latch

* output stage, drives the interpolator
.subckt div2_buffer ip in op on nbias pbias vdd vss
* tail, 3 mA, sixty mirror units
XMt tail nbias vss vss sg13_lv_nmos w=120u l=0.26u ng=60 as=40.8p ad=40.8p ps=280.8u pd=280.8u
XM1 on ip tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XM2 op in tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
* loads, 400 Ohm against 500 fF rounds the edges
XRp vdd op vss rppd w=8u l=12.05u b=0
XRn vdd on vss rppd w=8u l=12.05u b=0
* bleeders, 0.75 mA each, bring the common mode back to 0.9 V
XMbp op pbias vdd vdd sg13_lv_pmos w=60u l=0.26u ng=30 as=20.4p ad=20.4p ps=140.4u pd=140.4u
XMbn on pbias vdd vdd sg13_lv_pmos w=60u l=0.26u ng=30 as=20.4p ad=20.4p ps=140.4u pd=140.4u
* wire estimates
XCt tail vss cparasitic c=5f
.ends div2_buffer

* copy of div16_latch, loads Q as div16 loads I
* Keep it equal to div16_latch in cells/div16.sp, because any change there moves
* the quadrature (15 fF of imbalance costs about 2 degrees).
.subckt div2_dummy_latch dp dn qp qn ckp ckn nbias vdd vss
XMt tail nbias vss vss sg13_lv_nmos w=10u l=0.26u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XMc1 track ckp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMc2 hold ckn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMd1 qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMd2 qp dn track vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMl1 qn qp hold vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMl2 qp qn hold vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XRp vdd qp vss rppd w=1u l=6u b=0
XRn vdd qn vss rppd w=1u l=6u b=0
XCt tail vss cparasitic c=2f
XCtr track vss cparasitic c=1f
XCh hold vss cparasitic c=1f
XCqp qp vss cparasitic c=4f
XCqn qn vss cparasitic c=4f
.ends div2_dummy_latch

.subckt div2 inp inn ip in qp qn ibias vdd vss
* bias diode, 50 uA in, one mirror unit
XMb ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock gate bias, a unit diode plus 0.35 V of rppd drop, 0.86 V
* The clock gates sit this high so that the core tails keep 0.2 V across them.
XMn pgate ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 pgate pgate vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMp2 ckbias pgate vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XRc ckbias ckfoot vss rppd w=1u l=26.7u b=0
XMf ckfoot ckfoot vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock coupling, the tank sees about 32 fF per side
XCcp inp ckp cap_cmim w=10u l=10u
XCcn inn ckn cap_cmim w=10u l=10u
XRcp ckbias ckp vss rhigh w=0.5u l=10u b=0
XRcn ckbias ckn vss rhigh w=0.5u l=10u b=0

* I latch tracks on ckp, Q latch on ckn
XlatchI coreqn coreqp coreip corein ckp ckn ibias vdd vss div2_latch
XlatchQ coreip corein coreqp coreqn ckn ckp ibias vdd vss div2_latch

* output stages
XbufI coreip corein ip in ibias pgate vdd vss div2_buffer
XbufQ coreqp coreqn qp qn ibias pgate vdd vss div2_buffer

* dummy of the div16 input on Q, without the CMOS converter it drives
Xdummy1 slaven slavep dummyp dummyn qp qn ibias vdd vss div2_dummy_latch
Xdummy2 dummyp dummyn slavep slaven qn qp ibias vdd vss div2_dummy_latch

* wire estimates
XCb ibias vss cparasitic c=10f
XCpg pgate vss cparasitic c=2f
XCcb ckbias vss cparasitic c=2f
XCckp ckp vss cparasitic c=5f
XCckn ckn vss cparasitic c=5f
XCcip coreip vss cparasitic c=5f
XCcin corein vss cparasitic c=5f
XCcqp coreqp vss cparasitic c=5f
XCcqn coreqn vss cparasitic c=5f
XCip ip vss cparasitic c=10f
XCin in vss cparasitic c=10f
XCqp qp vss cparasitic c=10f
XCqn qn vss cparasitic c=10f
.ends div2
