# Trim switches on the first stage outputs lost the small bits

## What failed
The first offset trim steered binary groups of 0.6 uA PMOS sources straight into d1 or d2 through PMOS switches. The DC offset at d was linear in the code (2.3 mV a code), but the bench at tt measured duty steps alternating between 0.05 and 0.60 %, with bit weights of about 0.06, 0.39, 1.04, 2.03 and 4.0 % of duty where a binary trim needs 0.25, 0.5, 1, 2 and 4.

## Cause
An on switch and its source node follow d1 or d2, which swing about 0.5 V at 1.6 GHz. The displacement current of the switch and source capacitance is several times a small bit's current, so the small bits lose most of their weight during the edges.

## Fix
All the bits of one side now join at c1 or c2, and a PMOS cascode with its gate on the reference node rx passes the sum to d1 or d2. The switch nodes stay still, and the bench at tt then gave steps of 0.210 to 0.218 %.

## Run
Buffer bench at tt, and scratch deck `build/buffer/scratch/trimop.sp` for the DC offset at each code.
