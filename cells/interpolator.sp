* capacitive phase interpolator

* Set the output common mode to a quarter of vdd for the buffers' pmos pairs.
* Their tail needs about 0.25 V below vdd at ss_hot, so the bias follows vdd.
.subckt interpolator_bias bias vdd vss
xrtop vdd bias vss rhigh w=0.5u l=27u b=0
xrbottom bias vss vss rhigh w=0.5u l=9u b=0
.ends interpolator_bias

* trim inverter, drives the lag switches
.subckt interpolator_inverter trimb trim vdd vss
xmp trimb trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn trimb trim vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends interpolator_inverter

* one trim unit: a unit mim whose bottom plate goes to lead or lag
.subckt interpolator_unit sum lead lag trim trimb vdd
* pmos only, because the inputs sit at 0.9 V where an nmos will not conduct
xmlead plate trim lead vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlag plate trimb lag vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1.15 by 1.14 um, since MIM.f wants 1.3 um2 of plate
xc sum plate cap_cmim w=1.15u l=1.14u
.ends interpolator_unit

* trim array of sixteen unit mims on a shared node
.subckt interpolator_trim out lead lag t0 t1 t2 t3 bias vdd vss series=4.91u
xi0 tb0 t0 vdd vss interpolator_inverter
xi1 tb1 t1 vdd vss interpolator_inverter
xi2 tb2 t2 vdd vss interpolator_inverter
xi3 tb3 t3 vdd vss interpolator_inverter

* binary weights from 1, 2, 4 and 8 units, each with its own 1 um switches
xu0 sum lead lag t0 tb0 vdd interpolator_unit
xu1a sum lead lag t1 tb1 vdd interpolator_unit
xu1b sum lead lag t1 tb1 vdd interpolator_unit
xu2a sum lead lag t2 tb2 vdd interpolator_unit
xu2b sum lead lag t2 tb2 vdd interpolator_unit
xu2c sum lead lag t2 tb2 vdd interpolator_unit
xu2d sum lead lag t2 tb2 vdd interpolator_unit
xu3a sum lead lag t3 tb3 vdd interpolator_unit
xu3b sum lead lag t3 tb3 vdd interpolator_unit
xu3c sum lead lag t3 tb3 vdd interpolator_unit
xu3d sum lead lag t3 tb3 vdd interpolator_unit
xu3e sum lead lag t3 tb3 vdd interpolator_unit
xu3f sum lead lag t3 tb3 vdd interpolator_unit
xu3g sum lead lag t3 tb3 vdd interpolator_unit
xu3h sum lead lag t3 tb3 vdd interpolator_unit

* fixed unit on lead, centres code 8
xcx sum lead cap_cmim w=1.15u l=1.14u

* series cap scales the smallest mim down to the unit step
xcs out sum cap_cmim w={series} l={series}

* The shared node needs a dc path. About 27 kOhm is used so that its lead at
* 1.6 GHz cancels the lag of the switches, which would otherwise make the
* 45-degree cells late by about a degree.
xrs sum bias vss rhigh w=0.5u l=9u b=0
.ends interpolator_trim

* 45-degree cell between two quadrature phases
.subckt interpolator_mid out lead lag t0 t1 t2 t3 bias vdd vss
* 36.7 fF each, W less the eight trim units at code 8
xclead out lead cap_cmim w=4.89u l=4.89u
xclag out lag cap_cmim w=4.89u l=4.89u
* 37 fF series, unit step 1.07 fF or 1.35 degree of this cell
xtrim out lead lag t0 t1 t2 t3 bias vdd vss interpolator_trim series=4.91u
.ends interpolator_mid

* cell on a quadrature phase, trimmed between its neighbours
.subckt interpolator_pure out own lead lag t0 t1 t2 t3 bias vdd vss
* 63.9 fF, 0.71 of the cell total for one amplitude with the 45-degree cells
xcown out own cap_cmim w=6.47u l=6.47u
* 15 fF, fills the node up to the 45-degree cell total
xcgnd out vss cap_cmim w=3.11u l=3.11u
* 20 fF series, unit step 0.71 of the 45-degree cell unit for the same step in degrees
xtrim out lead lag t0 t1 t2 t3 bias vdd vss interpolator_trim series=3.60u
.ends interpolator_pure

.subckt interpolator ip in qp qn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ op0 op1 op2 op3 op4 op5 op6 op7 on0 on1 on2 on3 on4 on5 on6 on7 vdd vss

* eight cells, cell k at k x 45 degrees
xcell0 op0 ip qn qp trim0 trim1 trim2 trim3 bias vdd vss interpolator_pure
xcell1 op1 ip qp trim4 trim5 trim6 trim7 bias vdd vss interpolator_mid
xcell2 op2 qp ip in trim8 trim9 trim10 trim11 bias vdd vss interpolator_pure
xcell3 op3 qp in trim12 trim13 trim14 trim15 bias vdd vss interpolator_mid
xcell4 op4 in qp qn trim16 trim17 trim18 trim19 bias vdd vss interpolator_pure
xcell5 op5 in qn trim20 trim21 trim22 trim23 bias vdd vss interpolator_mid
xcell6 op6 qn in ip trim24 trim25 trim26 trim27 bias vdd vss interpolator_pure
xcell7 op7 qn ip trim28 trim29 trim30 trim31 bias vdd vss interpolator_mid

* Each complement is the opposite cell's output. A short silicide strap joins
* the two ports, because a subcircuit cannot name one net twice.
xs0 op4 on0 vss rsil w=2u l=0.5u b=0
xs1 op5 on1 vss rsil w=2u l=0.5u b=0
xs2 op6 on2 vss rsil w=2u l=0.5u b=0
xs3 op7 on3 vss rsil w=2u l=0.5u b=0
xs4 op0 on4 vss rsil w=2u l=0.5u b=0
xs5 op1 on5 vss rsil w=2u l=0.5u b=0
xs6 op2 on6 vss rsil w=2u l=0.5u b=0
xs7 op3 on7 vss rsil w=2u l=0.5u b=0

* output bias, 100 kOhm puts the corner near 14 MHz
xrb0 op0 bias vss rhigh w=0.5u l=30u b=0
xrb1 op1 bias vss rhigh w=0.5u l=30u b=0
xrb2 op2 bias vss rhigh w=0.5u l=30u b=0
xrb3 op3 bias vss rhigh w=0.5u l=30u b=0
xrb4 op4 bias vss rhigh w=0.5u l=30u b=0
xrb5 op5 bias vss rhigh w=0.5u l=30u b=0
xrb6 op6 bias vss rhigh w=0.5u l=30u b=0
xrb7 op7 bias vss rhigh w=0.5u l=30u b=0

* bias the outputs for the buffers
xbias bias vdd vss interpolator_bias
xcdec bias vss cap_cmim w=10u l=10u

.ends interpolator
