# Cross-coupled pair latched the buffer

## What failed
With a cross-coupled inverter pair between the first-stage outputs (0.4 um NMOS, 0.8 um PMOS), the output stopped toggling and the duty measurement found no edge. One first-stage output stayed between 0.01 and 0.22 V and the output sat at vdd. At 0.25 um the output was stuck as well, and only 0.15 um still toggled.

## Cause
The input swing is only about 0.1 V per side. The pair's positive feedback was stronger than the first-stage drive, so the pair held its state.

## Fix
The pair was moved to the second stage, where the swing is near rail to rail, and kept at 0.2 um NMOS and 0.4 um PMOS. At 0.4 um it still latched at ss_hot.

## Run
Scratch decks `/tmp/interp/bx.sp` and `/tmp/interp/bb.sp` at tt and ss_hot.
