* cml to cmos buffer
.subckt buffer ip in o vdd vss

* input inverters, biased at their trip point by the interpolator replica (same 1u/2u sizes)
xmp1a a ip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1a a ip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp1b b in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1b b in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* second inverters
xmp2a c a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn2a c a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp2b d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn2b d b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Weak cross-coupled pair makes c and d cross together. It must stay near
* minimum width, because at 0.4 um it already latches at ss_hot.
xmpxc c d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmnxc c d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmpxd d c vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmnxd d c vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* output driver on the in side, so o follows ip; 50 fF in about 70 ps
xmp3 o d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xmn3 o d vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* dummy driver loads c like d
xmp3d dummy c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xmn3d dummy c vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* wire estimates
xcwa a vss cparasitic c=2f
xcwb b vss cparasitic c=2f
xcwc c vss cparasitic c=2f
xcwd d vss cparasitic c=2f
xcwx dummy vss cparasitic c=1f
.ends buffer
