# PFD reset pulse too long

The first PFD took the reset from its loaded up and dn outputs through a NAND and three inverters with 13.5 fF capacitors. The scratch run of the zero-offset case (`/tmp/pfdcp/pfdq.sp` at tt) gave an up pulse of 641 ps, far above the 150 to 250 ps window. Removing the capacitors still left 390 ps, and 244 ps even after the output inverters were enlarged, because the reset had to wait for the heavily loaded outputs and the y node then had to charge the whole clocked NMOS stack.

The fix puts a PMOS driven by rstb directly on y, moves the rstb NMOS to the top of the stack so that y no longer charges the stack, and feeds the reset NAND from lightly loaded copies of y. The up pulse at zero offset is now set by the flop loop alone.
