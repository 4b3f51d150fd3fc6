# Duty loop rang at ss_hot with less input

## What failed
With the output's mean returned to the coupled inverter through a 48 um rhigh, the buffer bench at ss_hot printed no output edge at 30 % less input, and its code sweep read steps from -0.23 to 0.69 degree and a duty move of 0.25 %. A 40 ns run at 30 % less input showed the output duty cycling through 41.0, 62.5 and 46.6 % with a period of about 7.5 ns.

## Cause
The loop's gain from the coupled inverter's input to the output duty is highest where the coupled output swings least, at ss_hot with a small input, and there the loop's bandwidth came too close to the 0.55 ns delay of the chain. A 24 um resistor rang the same way.

## Fix
The resistor was doubled to 96 um, which halves the loop's bandwidth. At ss_hot with 30 % less input the duty then settled at 50.0 % within 4 ns. The loop settles more slowly at ff_cold (within about 35 ns), so the buffer bench and the mismatch deck read from 40 ns.

## Run
Scratch deck `build/buffer_helper/long.sp` (duty every four cycles over 50 ns) on `build/buffer_helper/final5`, `f5rf24u` and `f5rf96u` at ss_hot, tt, ff_cold and ss, 1.14 V, -40 C, and `benches/buffer.sp` at ss_hot.
