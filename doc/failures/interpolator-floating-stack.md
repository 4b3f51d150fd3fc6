# Stacked unit capacitors left floating nodes

## What failed
The first trim units were series pairs (45-degree cells) and triples (pure cells) of minimum MIMs. During the trim sweep the transient operating point failed with "timestep too small" at several codes (cell 1 codes 2, 5, 12 and 15, cell 0 code 3), so those codes printed no phase.

## Cause
The nodes between stacked MIMs have no DC path, so the operating point is close to singular and converges only for some switch states.

## Fix
Each cell now places its sixteen minimum MIM units on one shared node, which reaches the output through a series MIM that scales the unit down (by 0.5 in the 45-degree cells and 0.35 in the pure cells). A single rhigh resistor per cell ties the shared node to the output bias, so no node is left without a DC path.

## Run
Scratch deck `/tmp/interp/it.sp` at tt, trim sweep of the first full run.
