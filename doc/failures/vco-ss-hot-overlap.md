# VCO: band overlap under 20 % at ss_hot

## What failed

After the start-up fix, the full bench at ss_hot gave `band_overlap_pct = 15.95` (9.0 MHz between bands 14 and 15), below the 20 % limit, while tt gave 25.7 %.

## Cause

At ss_hot the supply is 1.14 V, so the tank common mode falls to 0.93 V. The varactor then reaches its low capacitance early and the tuning curve is flat above about 0.75 V, which shrinks every band's span to 38 to 58 MHz.

## Fix

The centre-tap resistor was reduced from about 47 Ohm to about 40 Ohm (l=2.95u) to raise the common mode by about 25 mV, and the varactors were widened from 62 um to 68 um. A quick check of bands 14 and 15 at ss_hot then gave about 24 % overlap, and the fixed capacitors were trimmed to keep the tt range. The full bench at ss_hot then gave `band_overlap_pct = 24.33` (13.3 MHz).
