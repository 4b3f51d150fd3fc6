* cml to cmos buffer
.subckt buffer ip in o dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 vdd vss

* Set the reference to an nmos gate voltage over xrref (about 40 uA). The first
* stage common mode then follows the nmos threshold of the mirror stages.
xmr1 ry rx vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmr2 pbias ry rx vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xrref rx vss vss rppd w=0.5u l=16u b=0
xmref pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
xmr4 ry pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

* start the reference with a trickle into ry
xmstart ry vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bias the tail at eight reference units
xmtail tail pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.8u ps=149.8u

* sense the input, 2.8 um2 a side for a threshold offset sigma of 1.9 mV
xm1 d1 ip tail tail sg13_lv_pmos w=14u l=0.2u ng=4 ad=4.76p as=4.76p pd=30.72u ps=30.72u
xm2 d2 in tail tail sg13_lv_pmos w=14u l=0.2u ng=4 ad=4.76p as=4.76p pd=30.72u ps=30.72u

* load the pair, common mode near 0.6 V
xr1 d1 vss vss rppd w=1u l=14u b=0
xr2 d2 vss vss rppd w=1u l=14u b=0

* steer the binary trim units to c1 (bit high) or c2
xtrim0 c1 c2 dtrim0 pbias vdd vss buffer_trim_bit units=1
xtrim1 c1 c2 dtrim1 pbias vdd vss buffer_trim_bit units=2
xtrim2 c1 c2 dtrim2 pbias vdd vss buffer_trim_bit units=4
xtrim3 c1 c2 dtrim3 pbias vdd vss buffer_trim_bit units=8 switch=0.6u
xtrim4 c1 c2 dtrim4 pbias vdd vss buffer_trim_bit units=16 switch=1.2u

* One unit always feeds c2, so code 16 leaves d1 and d2 balanced.
xmcentre c2 pbias vdd vdd sg13_lv_pmos w=0.36u l=5u ng=1 ad=0.1224p as=0.1224p pd=1.4u ps=1.4u

* The cascodes hold c1 and c2 still while d1 and d2 swing. Without them the
* switch nodes follow the outputs and the small bits lose most of their weight.
xmc1 d1 rx c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmc2 d2 rx c2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* convert to single ended twice, in opposite senses
xrta taila vss vss rppd w=1u l=3.5u b=0
xma1 ma d1 taila vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xma2 outa d2 taila vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmam ma ma vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmao outa ma vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xrtb tailb vss vss rppd w=1u l=3.5u b=0
xmb1 outb d1 tailb vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmb2 mb d2 tailb vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmbm mb mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmbo outb mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* The NMOS is slightly strong on purpose, to hurry the edge that the mirror
* outputs deliver late at ss_hot.
xmp3a fa outa vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ad=0.833p as=0.833p pd=5.58u ps=5.58u
xmn3a fa outa vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmp3b fb outb vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ad=0.833p as=0.833p pd=5.58u ps=5.58u
xmn3b fb outb vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u

* pull fa and fb into step
xmpx1 fb fa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnx1 fb fa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpx2 fa fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnx2 fa fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* drive the load, o follows ip
xmpo o fb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xmno o fb vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 ad=0.884p as=0.884p pd=6.56u ps=6.56u

* load fa like fb
xmpd dummy fa vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xmnd dummy fa vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 ad=0.884p as=0.884p pd=6.56u ps=6.56u

* add wire estimates
xcwt tail vss cparasitic c=2f
xcwd1 d1 vss cparasitic c=2f
xcwd2 d2 vss cparasitic c=2f
xcwma ma vss cparasitic c=1f
xcwmb mb vss cparasitic c=1f
xcwoa outa vss cparasitic c=1f
xcwob outb vss cparasitic c=1f
xcwfa fa vss cparasitic c=2f
xcwfb fb vss cparasitic c=2f
xcwx dummy vss cparasitic c=1f
xcwb pbias vss cparasitic c=3f
xcwc1 c1 vss cparasitic c=1f
xcwc2 c2 vss cparasitic c=1f
.ends buffer

* trim bit, a binary group of 0.36/5 um sources and two switches
.subckt buffer_trim_bit c1 c2 bit pbias vdd vss units=1 switch=0.3u
xmsrc s pbias vdd vdd sg13_lv_pmos w=0.36u l=5u ng=1 m={units} ad=0.1224p as=0.1224p pd=1.4u ps=1.4u
xmsw1 c1 bitb s vdd sg13_lv_pmos w={switch} l=0.13u ng=1 ad={switch*0.34u} as={switch*0.34u} pd={2*switch+0.68u} ps={2*switch+0.68u}
xmsw2 c2 bit s vdd sg13_lv_pmos w={switch} l=0.13u ng=1 ad={switch*0.34u} as={switch*0.34u} pd={2*switch+0.68u} ps={2*switch+0.68u}
xmpi bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmni bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcws s vss cparasitic c=0.5f
.ends buffer_trim_bit
