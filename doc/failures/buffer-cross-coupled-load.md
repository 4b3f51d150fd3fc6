# Cross-coupled load pair held the first stage off balance

## What failed
A cross-coupled NMOS pair (0.8/0.26 um) across the first stage's rppd loads was added for gain. With both inputs tied to the same voltage the operating point settled with d2 14 mV above d1, about 3 mV referred to the input, before any mismatch.

## Cause
The pair's transconductance times the 5.5 kOhm load exceeded one, so the first stage became a weak latch with hysteresis. Its offset is then set by whichever side it last fell to, not by the input.

## Fix
The cross-coupled pair was removed. Gain at 1.6 GHz now comes from a larger tail current, and the second stage was changed so that it needs less swing.

## Run
Scratch deck `build/buffer/scratch/op2.sp` (operating point with equal inputs) at tt.
