* cml to cmos buffer
.subckt buffer ip in o dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 vdd vss

* set the reference to an nmos gate voltage over xrref, about 40 uA
xmr1 ry rx vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmr2 pbias ry rx vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xrref rx vss vss rppd w=0.5u l=16u b=0
xmref pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
xmr4 ry pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

* start the reference with a trickle into ry
xmstart ry vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bias the tail at eight reference units
xmtail tail pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.8u ps=149.8u

* The pair's offset stops at the coupling capacitors below, so the pair is
* sized for input capacitance (about 20 fF a pin) rather than for matching.
xm1 d1 ip tail tail sg13_lv_pmos w=7u l=0.2u ng=2 ad=2.38p as=2.38p pd=15.36u ps=15.36u
xm2 d2 in tail tail sg13_lv_pmos w=7u l=0.2u ng=2 ad=2.38p as=2.38p pd=15.36u ps=15.36u

* load the pair, common mode near 0.6 V
xr1 d1 vss vss rppd w=1u l=14u b=0
xr2 d2 vss vss rppd w=1u l=14u b=0

* steer the binary trim units to c1 (bit high) or c2
xtrim0 c1 c2 dtrim0 pbias vdd vss buffer_trim_bit units=1
xtrim1 c1 c2 dtrim1 pbias vdd vss buffer_trim_bit units=2
xtrim2 c1 c2 dtrim2 pbias vdd vss buffer_trim_bit units=4
xtrim3 c1 c2 dtrim3 pbias vdd vss buffer_trim_bit units=8 switch=0.6u
xtrim4 c1 c2 dtrim4 pbias vdd vss buffer_trim_bit units=16 switch=1.2u

* One unit always feeds c2, so code 16 leaves ga and gb balanced.
xmcentre c2 pbias vdd vdd sg13_lv_pmos w=0.36u l=14u ng=1 ad=0.1224p as=0.1224p pd=1.4u ps=1.4u

* Sink sixteen units from each trim node, so code 16 leaves no net current
* through the feedback resistors and the trim moves the two sides apart only.
xmsnk0 nsink pbias vdd vdd sg13_lv_pmos w=0.36u l=14u ng=1 m=16 ad=0.1224p as=0.1224p pd=1.4u ps=1.4u
xmsnk1 nsink nsink vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsnka ga nsink vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsnkb gb nsink vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The cascodes hold c1 and c2 still while ga and gb swing. Without them the
* switch nodes follow the signal and the small bits lose most of their weight.
* Only gb reaches the output, and ga takes the other share of every unit.
xmc1 ga rx c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmc2 gb rx c2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Couple each side into an inverter biased at its own threshold through its
* feedback resistor, so that no dc offset ahead of it reaches the edges.
xcca d2 xa cap_cmim w=5.2u l=5.2u
xccb d1 xb cap_cmim w=5.2u l=5.2u
xrfa outa xa vss rhigh w=0.5u l=24u b=0
xrfb outb xb vss rhigh w=0.5u l=24u b=0
xmpia outa xa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnia outa xa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpib outb xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnib outb xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* couple again into the second inverters
xcga outa ga cap_cmim w=3.65u l=3.65u
xcgb outb gb cap_cmim w=3.65u l=3.65u
xrga fa ga vss rhigh w=0.5u l=24u b=0
xrgb fb gb vss rhigh w=0.5u l=24u b=0

* invert the coupled copies
xmp3a fa ga vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ad=0.833p as=0.833p pd=5.58u ps=5.58u
xmn3a fa ga vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmp3b fb gb vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ad=0.833p as=0.833p pd=5.58u ps=5.58u
xmn3b fb gb vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u

* couple the driver and its dummy, each biased at its own threshold
xch fb h cap_cmim w=5.2u l=5.2u
xchd fa hd cap_cmim w=5.2u l=5.2u
xrh o h vss rhigh w=0.5u l=24u b=0
xrhd dummy hd vss rhigh w=0.5u l=24u b=0

* drive the load, o follows ip
xmpo o h vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xmno o h vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 ad=0.884p as=0.884p pd=6.56u ps=6.56u

* load fa like fb
xmpd dummy hd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xmnd dummy hd vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 ad=0.884p as=0.884p pd=6.56u ps=6.56u

* add wire estimates
xcwt tail vss cparasitic c=2f
xcwd1 d1 vss cparasitic c=2f
xcwd2 d2 vss cparasitic c=2f
xcwxa xa vss cparasitic c=1f
xcwxb xb vss cparasitic c=1f
xcwoa outa vss cparasitic c=1f
xcwob outb vss cparasitic c=1f
xcwfa fa vss cparasitic c=2f
xcwfb fb vss cparasitic c=2f
xcwx dummy vss cparasitic c=1f
xcwb pbias vss cparasitic c=3f
xcwc1 c1 vss cparasitic c=1f
xcwc2 c2 vss cparasitic c=1f
.ends buffer

* trim bit, a binary group of 0.36/14 um sources and two switches
.subckt buffer_trim_bit c1 c2 bit pbias vdd vss units=1 switch=0.3u
xmsrc s pbias vdd vdd sg13_lv_pmos w=0.36u l=14u ng=1 m={units} ad=0.1224p as=0.1224p pd=1.4u ps=1.4u
xmsw1 c1 bitb s vdd sg13_lv_pmos w={switch} l=0.13u ng=1 ad={switch*0.34u} as={switch*0.34u} pd={2*switch+0.68u} ps={2*switch+0.68u}
xmsw2 c2 bit s vdd sg13_lv_pmos w={switch} l=0.13u ng=1 ad={switch*0.34u} as={switch*0.34u} pd={2*switch+0.68u} ps={2*switch+0.68u}
xmpi bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmni bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcws s vss cparasitic c=0.5f
.ends buffer_trim_bit
