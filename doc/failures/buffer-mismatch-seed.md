# Mismatch seed in .spiceinit did not repeat a sample

## What failed
Hand runs of the buffer with the kit's mismatch sections and `set rndseed=6` in the run folder's `.spiceinit` gave a different sample each time: the duty at code 16 read 43.4, 52.1, 47.3 and 50.4 %, and the first stage's DC offset read 4.6, -14.0 and -5.2 mV in three runs of the same deck.

## Cause
In ngspice 45 on this machine the `agauss` draws of the kit's mismatch parameters are not seeded by `rndseed` set in `.spiceinit`. A small deck with one `agauss` resistor showed the same behaviour, and `.option seed=6` in the deck made it repeat.

## Fix
Hand runs write `.option seed=N` into the run's model header, next to the mismatch library calls, and leave the deck itself without a seed. The same three runs then repeated to the last digit.

## Run
Scratch deck `build/buffer/scratch/mm.sp` (first stage offset) at tt, seed 6, and a one-resistor deck run twice with each way of setting the seed.
