# Trim switches made the 45-degree cells late

## What failed
With the shared-node trim array and a 100 kOhm DC path, a two-cell transient check put the 45-degree cell 1.15 degree later than the pure cell (relative to the ideal 45 degrees). The first full bench run, still with stacked units, had already shown the odd outputs 0.36 degree late against the even ones.

## Cause
Each unit is driven through a PMOS switch whose on resistance rises steeply near the bottom of the 0.65 to 1.15 V input swing. The switch resistance and the unit plus junction capacitance delay the trim part of the signal by several degrees. In a 45-degree cell the trim units carry about a fifth of the signal at code 8, so the whole cell lags. In a pure cell the units cancel at code 8 and nothing moves.

## Fix
The DC resistor of the shared node was shortened so that its high-pass lead at 1.6 GHz cancels the switch lag. The best length depends on the input swing (4.4 um in the cell check with ideal sources, 9 um in the bench with 200 Ohm sources and buffer loads), so a spacing error of a few tenths of a degree should be expected when the DIV2 swing differs from the bench.

## Run
Scratch decks `/tmp/interp/ct.sp` and `/tmp/interp/it0.sp` at tt. The spacing error was 0.69 degree at 4.4 um, 0.19 at 7 um and 0.08 at 10 um.
