# Buffer bench read a wrong duty cycle from a missing edge

## What failed
The first version of the new buffer bench read 31.6 % duty at ff_cold for a circuit whose edges, read by hand, gave 48.6 %.

## Cause
The fifth falling edge of the measurement window fell after the end of the transient. A failed `meas` keeps its old value, and the redirection to /dev/null hid the error message, so the last cycle was counted with the previous cycle's falling edge.

## Fix
The transient now runs one period longer, each edge time is set to -1 before its `meas`, and a missing edge prints an error line and nan for the figure, so the bench runner and signoff both fail on it.

## Run
Buffer bench at ff_cold, checked against the edge times printed by scratch deck `build/buffer/scratch/quick2.sp`.
