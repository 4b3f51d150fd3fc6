# PFD net width larger than the offset

The first full run of `benches/pfd.sp` at tt gave a net up-minus-dn width of 115 ps for a 100 ps offset and 59.8 ps for 50 ps, so the dead-zone check failed at its first step. The scratch deck `/tmp/pfdcp/pfdg.sp` showed why. The pulse of the later flop was reset before its outputs had settled, so its fall started from a lower level and ended early. Buffering y behind an extra inverter made this worse (140 ps for 100 ps, overlap 134 ps), because the weak qa stage did not reach the rail within the overlap.

The fix lengthens the reset path by two small inverters, which sets the overlap to 232 ps, and doubles the qa inverter and its follower. The same scratch deck then gave 101.7 ps for 100 ps and 21.0 ps for 20 ps.
