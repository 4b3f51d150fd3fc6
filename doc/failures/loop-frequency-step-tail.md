# Loop: the frequency step had not settled by the end of a 2 us run

The first closed loop on behavioural blocks (all six swapped, typical corner) ended a 2 us run with
lock asserted but a phase error of 70 to 80 ps, so `lock_held_cycles` was 0.

Cause: after the 0.25% reference step the integrating capacitor must move vctrl by about 80 mV.
Until it has, the proportional path carries the difference as a phase error of
ΔV·T/(Icp·R1) ≈ 0.08 V × 10 ns / (300 uA × 13.7 kOhm) ≈ 195 ps, which decays with R1·C1 = 0.82 us.
At 1.7 us, where the last 32 cycles of a 2 us run begin, 85 ps remain. The loop is right; the run
was too short for the 50 ps window.

Fix: the loop bench runs 3 us with the step still at 1 us, so about 25 ps remain at 2.68 us. The
filter was kept, because a smaller C1 shortens the tail only by lowering the phase margin and
raising the peaking.
