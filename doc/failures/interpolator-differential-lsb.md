# Interpolator trim step came out at half the target

## What failed
The first full run of the interpolator bench gave a trim step of 0.31 to 0.33 degree per LSB for cells 0 and 1, against a target of 0.65 to 0.7 degree. A single-cell AC check of the same cell showed the intended 0.65 degree.

## Cause
The cell was sized for a 0.675-degree step of its own output. The bench measures the phase of the differential pair op_k - on_k, and on_k is the output of cell k+4, which the trim does not move. The differential crossing therefore moves by half the step of the trimmed cell.

## Fix
The cell step was doubled to about 1.35 degree by halving the cell capacitance W (side capacitance about 45 fF instead of 90 fF). Note that a trim of cell k moves output k and output k+4 together, so the two outputs of a complementary pair cannot be trimmed apart.

## Run
Scratch deck `/tmp/interp/it.sp` at tt, first full run with the stacked-MIM units (W = 90.5 fF).
