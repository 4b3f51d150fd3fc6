* phase selector, eight to one
.subckt selector d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 out vdd vss

* inputs onto x, each through its own enable gate
xin0 d0 en0 x vdd vss selector_input
xin1 d1 en1 x vdd vss selector_input
xin2 d2 en2 x vdd vss selector_input
xin3 d3 en3 x vdd vss selector_input
xin4 d4 en4 x vdd vss selector_input
xin5 d5 en5 x vdd vss selector_input
xin6 d6 en6 x vdd vss selector_input
xin7 d7 en7 x vdd vss selector_input

* hold x high, so out low, while no input is enabled
xnorlow en0 en1 en2 en3 nonelow vdd vss selector_nor4
xnorhigh en4 en5 en6 en7 nonehigh vdd vss selector_nor4
xmanyp1 any nonelow vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmanyp2 any nonehigh vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmanyn1 any nonelow anymid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmanyn2 anymid nonehigh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhold x any vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Drive the sampler's d pin, about 25 fF. Its mismatch is common to all eight inputs. At
* 2.5/5 um its gate kept x short of the rail within a half period at ss_hot, and at 1/2 um the
* output fell short.
xmon out x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmop out x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* wire estimates
xcwx x vss cparasitic c=3f
xcwout out vss cparasitic c=1f
xcwany any vss cparasitic c=1f
.ends selector

* One input, an inverter onto local and a transmission gate from local to x. A disabled input's
* local node keeps toggling behind the off gate, and it swings rail to rail when enabled, so no
* level on it depends on a gate threshold.
.subckt selector_input d en x vdd vss

* Data inverter, 1.0 um of nmos and 1.8 um of pmos at 0.13 um for about 6 fF on d. The pmos
* takes the larger share because x must rise to the rail within a half period at ss_hot through
* it, and its threshold matches better for its area. Each side is four instances, so that the
* 2 nm length draws average, since at this length they move the current as much as the
* threshold does.
xmdn1 local d vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xmdn2 local d vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xmdn3 local d vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xmdn4 local d vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xmdp1 local d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmdp2 local d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmdp3 local d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmdp4 local d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* Enable gate, small because each micrometre adds junction to x eight times over, two
* instances a side for the length draw.
xmen1 x en local vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmen2 x en local vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmep1 x enb local vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmep2 x enb local vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* enable inverter
xmibn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmibp enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* wire estimates
xcwd d vss cparasitic c=0.5f
xcwl local vss cparasitic c=0.5f
.ends selector_input

* four-input nor
.subckt selector_nor4 a b c d y vdd vss
xmp1 t1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp2 t2 b t1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp3 t3 c t2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp4 y d t3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn4 y d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends selector_nor4
