* phase-frequency detector
.subckt pfd ref fb up upb dn dnb phase_err vdd vss

* edge flops, up from ref and dn from fb
xup ref rst rstb up upb upfast vdd vss pfd_flop
xdn fb rst rstb dn dnb dnfast vdd vss pfd_flop

* reset when both are high, taken from the lightly loaded copies
xrnand upfast dnfast rstb vdd vss pfd_nand2
xrinv rstb rst vdd vss pfd_inv wn=1u wp=2u
xwrstb rstb vss cparasitic c=6f
xwrst rst vss cparasitic c=6f

* up or dn
xornor up dn udn vdd vss pfd_nor2
xorinv udn ud vdd vss pfd_inv

* ref and fb delayed by about 1 ns for the lock window
xdref ref refd vdd vss pfd_delay
xdfb fb fbd vdd vss pfd_delay

* sample up or dn a delay after each edge, in both directions
xlref ud refd lockref vdd vss pfd_dff
xlfb ud fbd lockfb vdd vss pfd_dff
xlnor lockref lockfb errn vdd vss pfd_nor2
xlinv errn phase_err vdd vss pfd_inv wn=1u wp=2u

* wire estimates to the pump and the lock detector
xwup up vss cparasitic c=10f
xwupb upb vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwdnb dnb vss cparasitic c=10f
xwud ud vss cparasitic c=4f
xwerr phase_err vss cparasitic c=10f
.ends pfd

* resettable edge flop with data tied high
.subckt pfd_flop ck rst rstb q qb qfast vdd vss

* x precharges only while ck is low, so q cannot fire again after a reset inside the same high phase
xp1 a ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 x rst a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 x rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* y falls on the rising clock edge, rstb lifts it directly and opens the stack to shorten the reset loop
xp4 y rstb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp3 y x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 y rstb m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 m ck m2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 m2 x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* weak keeper holds y low through long phase errors
xnk y q vss vss sg13_lv_nmos w=0.2u l=0.5u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* matched true and complement outputs, buffered so y sees a light load
xqa y qa vdd vss pfd_inv wn=2u wp=4u
xtg qa qad vdd vss pfd_tg
xqainv qa qan vdd vss pfd_inv wn=2u wp=4u
xqinv qan q vdd vss pfd_inv wn=3u wp=6u
xqbinv qad qb vdd vss pfd_inv wn=3u wp=6u
xcross1 q qb vdd vss pfd_inv wn=0.2u wp=0.4u
xcross2 qb q vdd vss pfd_inv wn=0.2u wp=0.4u

* copy of q for the reset gate, three stages so both pulses reach full swing before the reset
xqf1 y qf1 vdd vss pfd_inv
xqf2 qf1 qf2 vdd vss pfd_inv
xqf3 qf2 qfast vdd vss pfd_inv wn=1u wp=2u

* wire estimates
xwx x vss cparasitic c=2f
xwy y vss cparasitic c=2f
.ends pfd_flop

* static master-slave flop
.subckt pfd_dff d ck q vdd vss

* local clock phases
xckinv ck ckb vdd vss pfd_inv
xckbuf ckb ckd vdd vss pfd_inv

* master, open while ck is low
xm1 d m1 ckb ckd vdd vss pfd_tgc
xm2 m1 m2 vdd vss pfd_inv
xm3 m2 m3 vdd vss pfd_inv wn=0.2u wp=0.4u
xm4 m3 m1 ckd ckb vdd vss pfd_tgc

* slave, open while ck is high
xs1 m2 s1 ckd ckb vdd vss pfd_tgc
xs2 s1 s2 vdd vss pfd_inv
xs3 s2 s3 vdd vss pfd_inv wn=0.2u wp=0.4u
xs4 s3 s1 ckb ckd vdd vss pfd_tgc

* output
xqinv s2 qn vdd vss pfd_inv
xqbuf qn q vdd vss pfd_inv
.ends pfd_dff

* delay line of slow loaded inverters, about 1.1 ns
.subckt pfd_delay a y vdd vss
xd1 a n1 vdd vss pfd_inv wn=0.3u wp=0.6u l=0.5u
xd2 n1 n2 vdd vss pfd_inv wn=0.3u wp=0.6u l=0.5u
xd3 n2 n3 vdd vss pfd_inv wn=0.3u wp=0.6u l=0.5u
xd4 n3 n4 vdd vss pfd_inv wn=0.3u wp=0.6u l=0.5u
xd5 n4 n5 vdd vss pfd_inv
xd6 n5 y vdd vss pfd_inv

* stage loads, about 6 fF each
xc1 n1 vss cap_cmim w=2u l=2u
xc2 n2 vss cap_cmim w=2u l=2u
xc3 n3 vss cap_cmim w=2u l=2u
xc4 n4 vss cap_cmim w=2u l=2u
.ends pfd_delay

* gates
.subckt pfd_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss
xna y a m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_nor2

* always-on pass gate, matches one inverter delay
.subckt pfd_tg a y vdd vss
xn a vdd y vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp a vss y vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pfd_tg

* clocked pass gate, on when gn is high
.subckt pfd_tgc a y gn gp vdd vss
xn a gn y vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp a gp y vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_tgc
