# Trim step of the 45-degree cells grows with the code

## What failed
In the interpolator bench at tt the trim step of cell 1 grows steadily from 0.59 degree (code 0 to 1) to 0.87 degree (code 14 to 15). Cell 0 stays between 0.65 and 0.66 degree. The sweep is monotonic, but cell 1 misses the 0.65 to 0.7 degree target at both ends.

## Cause
The cause is not yet found. A small-signal AC run of the same cell with ideal sources gives an even step (1.26 to 1.33 degree single-ended, so about 0.65 differential). The large-signal transient of the cell alone, with ideal sources, already shows the trend (1.24 to 1.46 degree single-ended), so it is not the bench's 200 Ohm sources nor the start-up of the bias nodes. It behaves as if the trim part of the signal were rotated by about 25 degrees against the fixed capacitors. Stronger trim inverters and transmission-gate switches were tried in the cell check and did not change it. The pure cells do not show it because their trim units sit symmetrically about their own phase.

## Fix
None yet. The code-to-phase curve of the 45-degree cells is smooth and monotonic, so a calibration that searches the code still converges.

## Run
Interpolator bench at tt, and scratch decks `/tmp/interp/cellac2.sp`, `/tmp/interp/ct2.sp` and `/tmp/interp/ct3.sp`.
