# Bias output overshoot at enable

The first start-up pulled vg down through an NMOS of w=1u l=0.5u. When en rose with the supply present, the outputs peaked 87 % (npn13G2 diodes) and 124 % (pnpMPA diodes) above their final value. The likely cause is that the strong pull-down drove vg far below its final value before node a crossed the release threshold, and the error amplifier then had to pull vg back up.

The fix is a long, weak pull-down (w=0.5u l=8u) that lets the amplifier take over before vg overshoots. The tt bench now shows 0.09 % overshoot at enable and 0.31 us settling to 5 %.
