* LC oscillator with band bank

* band bank logic inverter
.subckt vco_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco_inv

* band bank bit, built from parallel units
.subckt vco_bit outp outn band ct vdd vss units=1

* gate driver, a set bit opens the switch
Xgate band gate vdd vss vco_inv

* Bias the plates from ct (about 1.0 V) rather than vdd. Open-switch plates
* swing with the tank around this level, and the lower bias keeps margin to the
* 1.6 V limit from the grounded gate.
Xbias gate bias ct vss vco_inv

* capacitors, about 114 fF a unit
XCA outp plate_a cap_cmim w=8.67u l=8.67u m={units}
XCB outn plate_b cap_cmim w=8.67u l=8.67u m={units}

* differential switch, 20 um a unit for Q at ss_hot
XSW plate_a gate plate_b vss sg13_lv_nmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u m={units}

* plate bias, about 44 kOhm so the tank sees little loss
XRA plate_a bias vss rhigh w=0.5u l=15u m={units}
XRB plate_b bias vss rhigh w=0.5u l=15u m={units}

* wire estimates
XWA plate_a vss cparasitic c={units*4f}
XWB plate_b vss cparasitic c={units*4f}
XWG gate vss cparasitic c={units*2f}
XWR bias vss cparasitic c={units*2f}
.ends vco_bit

.subckt vco outp outn vctrl band0 band1 band2 band3 ibias vdd vss ct

* bias diode, 50 uA in at about 0.48 V
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* tail, 79 x 50 uA
XMT src ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=79 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* mirror gate filter, 0.6 pF
XCB ibias vss cap_cmim w=20u l=20u

* The centre tap is fed through a resistor instead of tying it to vdd. This
* holds the tank near 1.0 V, which keeps the peaks under the 1.6 V device limit
* and places the varactor transition inside the vctrl range.
XRT vdd ct vss rppd w=20u l=2.95u

* centre tap decoupling, 1 pF
XCT ct vss cap_cmim w=26u l=26u

* cross-coupled pair, wide for gm at 2 mA each
XM1 outp outn src vss sg13_lv_nmos w=140u l=0.13u ng=56 as=47.6p ad=47.6p ps=318.08u pd=318.08u
XM2 outn outp src vss sg13_lv_nmos w=140u l=0.13u ng=56 as=47.6p ad=47.6p ps=318.08u pd=318.08u

* The kit's accumulation varicap stops a transient above 50 C, so lv NMOS
* devices in inversion mode are used. l=0.25u trades Q against Cmax/Cmin.
XV1 vctrl outp vctrl vss sg13_lv_nmos w=68u l=0.25u ng=68 rfmode=1 as=23.12p ad=23.12p ps=182.24u pd=182.24u
XV2 vctrl outn vctrl vss sg13_lv_nmos w=68u l=0.25u ng=68 rfmode=1 as=23.12p ad=23.12p ps=182.24u pd=182.24u

* fixed tank capacitance, 2.6 pF a side
XCF1 outp vss cap_cmim w=41.64u l=41.64u
XCF2 outn vss cap_cmim w=41.64u l=41.64u

* binary band bank
Xbit0 outp outn band0 ct vdd vss vco_bit units=1
Xbit1 outp outn band1 ct vdd vss vco_bit units=2
Xbit2 outp outn band2 ct vdd vss vco_bit units=4
Xbit3 outp outn band3 ct vdd vss vco_bit units=8

* wire estimates
XWP outp vss cparasitic c=20f
XWN outn vss cparasitic c=20f
XWS src vss cparasitic c=20f
XWT ct vss cparasitic c=10f
XWI ibias vss cparasitic c=5f
.ends vco
