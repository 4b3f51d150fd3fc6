# Cross-coupled first inverters latched at ss, 1.14 V, -40 C

## What failed
To take the duty from the crossing of both coupled outputs, both sides were given three first inverters with two cross-coupled inverter cells (0.75/1.5 um) between n1a and n1b. At tt, ss_hot and ff_cold the duty read 50.06, 49.74 and 50.00 %, but at ss, 1.14 V, -40 C n1a stayed between 0 and 0.41 V and the output did not toggle. With one cross-coupled cell of 0.5/1.0 um it toggled, but n2 then swung only 0.32 to 1.17 V and the output missed its 80 % level.

## Cause
At that crossing the coupled outputs swing only about 0.47 V, so the first inverters drive weakly and the cross-coupled pair holds its state, as in the first round.

## Fix
Dropped. The duty is held by the loop from the output's mean to the coupled inverter's bias (see the note on the DC-coupled chain), and side b of the pair carries a capacitor only.

## Run
Scratch bench `build/buffer_helper/quick.sp` on `build/buffer_helper/v4a` and `v4b` at tt, ss_hot, ff_cold and ss, 1.14 V, -40 C.
