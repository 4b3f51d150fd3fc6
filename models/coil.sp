* centre-tapped tank coil
* The kit has no inductor model, so this is a lumped pi model of ideal elements.
* Values are estimates for a planar octagonal centre-tapped coil on the kit's
* thick top metal (TopMetal2), not taken from a measurement or a field solver.
* They were chosen for 1.2 nH differential, Q about 10 at 3.2 GHz and a
* self-resonance near 35 GHz, and checked with an ac run of this model alone.
.subckt coil a b ct

* winding halves, 0.6 nH each, 1.18 Ohm sets Q
La a wa 0.6n
Ra wa ct 1.18
Lb b wb 0.6n
Rb wb ct 1.18

* oxide capacitance and substrate loss at the ends
Coxa a sa 45f
Rsuba sa 0 60
Coxb b sb 45f
Rsubb sb 0 60
.ends coil
