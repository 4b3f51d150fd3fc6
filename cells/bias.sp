* bandgap current bias
.subckt bias en ibias_cp ibias_vco ibias_div2 ibias_div16 vdd vss

* enable inverter
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core mirror, 10 uA a branch, long for output resistance
XM1 a vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XM2 b vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* substrate pnp diodes, 1 to 8
XQ1 vss vss a pnpMPA a=10p p=12.65u
XQ2 vss vss e2 pnpMPA a=10p p=12.65u m=8
XR1 b e2 vss rppd w=1u l=52u b=0

* ctat resistors
* R2B is 5 % short of R2A on purpose. With both diodes off, b then sits below a
* and the amplifier raises the current, so no resistor-only operating point exists.
XR2A a vss vss rppd w=1u l=518u b=0
XR2B b vss vss rppd w=1u l=492u b=0

* reference branch, vbg = I x R3
XM3 vbg vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XR3 vbg vss vss rppd w=1u l=259u b=0

* error amplifier
* The load runs at the current density of the core mirror, so dl matches vg and the
* systematic offset stays below 1 mV over temperature and corners.
XMT tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA1 dl b tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMA2 vg a tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMA3 dl dl vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA4 vg dl vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail bias, 5 uA
XMB1 nb vg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shutdown, vg to vdd
XMD vg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up, released once a passes an nmos threshold
* The pull-down on vg is long and weak to avoid a current overshoot at enable.
XSU x enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD x a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSX x enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSK vg x vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs, 5 core units for 50 uA
XMO1 ibias_cp vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMO2 ibias_vco vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMO3 ibias_div2 vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMO4 ibias_div16 vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* wire estimates
XCA a vss cparasitic c=5f
XCB b vss cparasitic c=5f
XCE e2 vss cparasitic c=3f
XCG vg vss cparasitic c=20f
XCV vbg vss cparasitic c=3f
XCT tail vss cparasitic c=2f
XCD dl vss cparasitic c=2f
XCNB nb vss cparasitic c=2f
XCX x vss cparasitic c=2f
XCN enb vss cparasitic c=2f
.ends bias
