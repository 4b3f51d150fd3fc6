* cml to cmos buffer
.subckt buffer ip in o dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 vdd vss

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

* The coupling capacitor removes the pair's offset, so the pair is sized for
* input capacitance (about 17 fF a pin) rather than for matching. Minimum
* length gives the most gain at 1.6 GHz for that capacitance. At 7/0.2 um the
* buffer at ss, 1.14 V, -40 C stopped toggling with 16 % less input.
xm1 d1 ip tail tail sg13_lv_pmos w=9u l=0.13u ng=2 ad=3.06p as=3.06p pd=19.36u ps=19.36u
xm2 d2 in tail tail sg13_lv_pmos w=9u l=0.13u ng=2 ad=3.06p as=3.06p pd=19.36u ps=19.36u

* load the pair
xr1 d1 vss vss rppd w=1u l=14u b=0
xr2 d2 vss vss rppd w=1u l=14u b=0

* Only d1 reaches the output. d2 carries a capacitor close to the coupled
* inverter's load on d1, so that both pins see one capacitance.
xcd2 d2 vss cap_cmim w=5u l=5u

* couple d1 into the inverter, 12 um square for swing at ss and -40 C
xcc d1 x cap_cmim w=12u l=12u

* The inverter takes its bias from the output's mean through xrf, five
* inversions on, so the loop holds the output duty at the inverter's own
* threshold over vdd. A bias from y alone leaves every later threshold
* offset, times the chain's dc gain, in the duty (5 % and 25 ps a sample at
* ss_hot). Half this resistor lets the loop ring at ss_hot with 30 % less input.
xrf o x vss rhigh w=0.5u l=96u b=0

* Class A at its own threshold turns threshold mismatch into delay, so the
* inverter is four separate cells. The wider nmos puts the threshold at vdd/2.
xc1 x y vdd vss buffer_inverter wn=1.25u wp=2u
xc2 x y vdd vss buffer_inverter wn=1.25u wp=2u
xc3 x y vdd vss buffer_inverter wn=1.25u wp=2u
xc4 x y vdd vss buffer_inverter wn=1.25u wp=2u

* regain full swing, each cell its own devices for the length draw
xi1_1 y n1 vdd vss buffer_inverter wn=1u wp=2u
xi1_2 y n1 vdd vss buffer_inverter wn=1u wp=2u

xi2_1 n1 n2 vdd vss buffer_inverter wn=1u wp=2u
xi2_2 n1 n2 vdd vss buffer_inverter wn=1u wp=2u
xi2_3 n1 n2 vdd vss buffer_inverter wn=1u wp=2u
xi2_4 n1 n2 vdd vss buffer_inverter wn=1u wp=2u

xi3_1 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_2 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_3 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_4 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_5 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_6 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_7 n2 n3 vdd vss buffer_inverter wn=1u wp=2u
xi3_8 n2 n3 vdd vss buffer_inverter wn=1u wp=2u

* drive the load, o follows ip, sized for 50 fF at ss, 1.14 V, -40 C
xo1 n3 o vdd vss buffer_inverter wn=1.5u wp=3u
xo2 n3 o vdd vss buffer_inverter wn=1.5u wp=3u
xo3 n3 o vdd vss buffer_inverter wn=1.5u wp=3u
xo4 n3 o vdd vss buffer_inverter wn=1.5u wp=3u
xo5 n3 o vdd vss buffer_inverter wn=1.5u wp=3u

* Binary trim on n3, code = sum of dtrim(i) 2^i. Each unit is an nmos and a
* pmos gate whose channels switch to their own rails, which load the falling
* and rising edges alike, so both edges of o move together.
xtrim0 n3 dtrim0 vdd vss buffer_trim_bit units=1
xtrim1 n3 dtrim1 vdd vss buffer_trim_bit units=2
xtrim2 n3 dtrim2 vdd vss buffer_trim_bit units=4
xtrim3 n3 dtrim3 vdd vss buffer_trim_bit units=8
xtrim4 n3 dtrim4 vdd vss buffer_trim_bit units=16
xtrim5 n3 dtrim5 vdd vss buffer_trim_bit units=32

* add wire estimates
xcwt tail vss cparasitic c=2f
xcwd1 d1 vss cparasitic c=2f
xcwd2 d2 vss cparasitic c=2f
xcwx x vss cparasitic c=2f
xcwy y vss cparasitic c=3f
xcwn1 n1 vss cparasitic c=3f
xcwn2 n2 vss cparasitic c=4f
xcwn3 n3 vss cparasitic c=6f
xcwb pbias vss cparasitic c=3f
.ends buffer

* one inverter cell
.subckt buffer_inverter a y vdd vss wn=1u wp=2u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends buffer_inverter

* Trim bit. The switches sit at their rails whatever n does, so both conduct
* on both edges at every corner. An off unit's channel is held at the far rail,
* where it never inverts. Left floating it kept the charge of its last state,
* and the code 31 to 32 step read 0.70 ps in a sweep against 0.37 ps from rest.
* Units of one bit share an m, which keeps the weights binary.
.subckt buffer_trim_bit n bit vdd vss units=1 w=0.26u l=0.3u
xmcn bn n bn vss sg13_lv_nmos w={w} l={l} ng=1 m={units} ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
xmcp bp n bp vdd sg13_lv_pmos w={w} l={l} ng=1 m={units} ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
xmsn bn bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={units} ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsp bp bitb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m={units} ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmhn bn bit vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmhp bp bitb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmib bitb bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin bitb bit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcwbn bn vss cparasitic c={0.1f*units}
xcwbp bp vss cparasitic c={0.1f*units}
.ends buffer_trim_bit
