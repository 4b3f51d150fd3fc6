* current-starved ring oscillator
.subckt ring en dither0 dither1 clk vdd vss

* enable inverter
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference current, about 15 uA
* The resistor is rppd, not rhigh. The rhigh sheet spreads 1020 to 1700 Ohm and moves by
* -2300 ppm/K, which made most of a 2.1:1 frequency spread from ss cold to ff cold.
XMREFSW rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRREF rtop vbn vss rppd w=1u l=174u b=0
* diode, 1/8 of a starve nmos
XMREFN vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMIRN pref vbn vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* diode, 1/8 of a starve pmos
XMREFP pref pref vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias lines, vbn held off and vbp held fully on while disabled
* The nmos diode drives vbn itself, with no pass switch. A switch from the diode at 0.6 V has
* under a threshold of drive at ss cold, and vbn took 1.5 us to settle from a rail.
XMHOLDN vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vbp sits near 0.54 V, too low for a pmos switch to pass, so an nmos passes it
XMPASSP vbp en pref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHOLDP vbp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bias line decoupling against kicks from the fifteen starve gates
XCBN vbn vss cap_cmim w=10u l=10u
XCBP vbp vdd cap_cmim w=10u l=10u

* ring, a gated stage and fourteen inverters
XS1 n15 en n1 vbp vbn vdd vss ring_gate
XS2 n1 n2 vbp vbn vdd vss ring_stage
XS3 n2 n3 vbp vbn vdd vss ring_stage
XS4 n3 n4 vbp vbn vdd vss ring_stage
XS5 n4 n5 vbp vbn vdd vss ring_stage
XS6 n5 n6 vbp vbn vdd vss ring_stage
XS7 n6 n7 vbp vbn vdd vss ring_stage
XS8 n7 n8 vbp vbn vdd vss ring_stage
XS9 n8 n9 vbp vbn vdd vss ring_stage
XS10 n9 n10 vbp vbn vdd vss ring_stage
XS11 n10 n11 vbp vbn vdd vss ring_stage
XS12 n11 n12 vbp vbn vdd vss ring_stage
XS13 n12 n13 vbp vbn vdd vss ring_stage
XS14 n13 n14 vbp vbn vdd vss ring_stage
XS15 n14 n15 vbp vbn vdd vss ring_stage

* dither capacitors, about 1 % of the period for each unit, one on dither0 and two on dither1
XMD0 dc0 dither0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD0 n3 dc0 cap_cmim w=2.3u l=2.3u
XMD1A dc1a dither1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD1A n8 dc1a cap_cmim w=2.3u l=2.3u
XMD1B dc1b dither1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD1B n13 dc1b cap_cmim w=2.3u l=2.3u

* output gate, small because n15 has slow edges, so clk rests low while disabled
XMGPA gated n15 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGPB gated en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGNA gated n15 gmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGNB gmid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* taper to the clock driver
XMB1N buf1 gated vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1P buf1 gated vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2N buf2 buf1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB2P buf2 buf1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* clock driver for eight sampler clocks and their wire, about 140 fF
XMDRN clk buf2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u
XMDRP clk buf2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u

* wire estimates
XCWBN vbn vss cparasitic c=5f
XCWBP vbp vss cparasitic c=5f
XCWG gated vss cparasitic c=2f
XCWB1 buf1 vss cparasitic c=2f
XCWB2 buf2 vss cparasitic c=3f
XCWEN enb vss cparasitic c=2f
.ends ring

* starved inverter with its node load
.subckt ring_stage in out vbp vbn vdd vss
* starve, 120 uA
XMSP top vbp vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMIP out in top vdd sg13_lv_pmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMIN out in bottom vss sg13_lv_nmos w=1.5u l=0.26u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* starve, 120 uA
XMSN bottom vbn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* node load, sets 90 MHz
XCL out vss cap_cmim w=3.9u l=3.9u
* wire estimate
XCW out vss cparasitic c=3f
.ends ring_stage

* starved nand, holds its output high while en is low
.subckt ring_gate in en out vbp vbn vdd vss
XMSP top vbp vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMIP out in top vdd sg13_lv_pmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* en pull-up shares the starve pmos, which is driven fully on while disabled
XMEP out en top vdd sg13_lv_pmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* stacked pair, twice the inverter width
XMIN out in mid vss sg13_lv_nmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMEN mid en bottom vss sg13_lv_nmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSN bottom vbn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XCL out vss cap_cmim w=3.9u l=3.9u
XCW out vss cparasitic c=3f
.ends ring_gate
