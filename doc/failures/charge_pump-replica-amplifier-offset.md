# Replica amplifier offset at low vctrl

With the first complementary amplifier (PMOS pair 8 um, NMOS mirror 2 um by 1 um), the UP and DN currents differed by 2.7 % at vctrl 0.3 V (283.2 uA against 275.5 uA, DC scratch deck `/tmp/pfdcp/cpdc.sp` at tt). Only the PMOS pair works at that input, and its tail sat near 0.8 V against an output of about 0.65 V, so the output device of the pair was close to triode and the amplifier left the replica node several millivolts off vctrl. The pair is now 2 um wide and the mirror 1 um by 2 um, which lifts the tail to 0.9 V. The worst mismatch fell to 0.5 %, and to 0.42 % after the NMOS units were lengthened to 2 um.
