# VCO: top PMOS current source left no room for the varactor

## What failed

The first oscillator fed the centre tap from a PMOS current source and raised the pair's sources with a 100 Ohm rppd resistor. In the scratch run `vco_t1` at tt the tank common mode settled at 0.92 to 1.02 V. That left the PMOS only 0.18 to 0.28 V, so it dropped into triode and the supply current was 3.1 to 3.5 mA against the 3.95 mA intended. The tuning curve also flattened above vctrl 0.75 V (13 MHz/V between 0.75 and 0.9 V).

## Cause

The inversion-mode varactor changes capacitance near a gate-to-channel voltage of about 0.4 V. To place that transition in the middle of the 0.3 to 0.84 V vctrl range, the tank must sit near 1.0 V, and a PMOS source cannot work from the remaining 0.2 V of a 1.2 V supply.

## Fix

The centre tap is now fed from vdd through an rppd resistor (about 47 Ohm here, later about 40 Ohm, see vco-ss-hot-overlap.md), and the current is set by an NMOS tail mirrored 79 times from ibias. The tank then sat at 1.01 V with 0.43 V across the tail, and the peaks stayed under 1.6 V (1.36 V at tt in the first full run of `benches/vco.sp`).
