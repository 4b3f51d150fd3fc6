# Buffer stopped toggling at ss, 1.14 V, -40 C with 30 % less input

## What failed
At ss, 1.14 V, -40 C with the passives at wcs, the buffer bench met every row at the full input but its repeat with 30 % less input (source amplitude 0.069 V in place of 0.098 V, 0.107 V differential at the pins, common mode still held by the divider) found no output edge. A 60 ns run at code 32 showed the output repeating a seven-cycle pattern from 40 ns on, high for about three and a half cycles and low for the rest (per-cycle high fractions 100, 100, 100, 42.6, 0, 0 and 7.5 %), with x's mean steady at 0.570 V. The input pair's output d1 swung 0.164 V peak to peak, x 0.151 V and y 0.48 V.

## Cause
The DC-coupled chain after the coupled inverter has almost no small-signal gain at 1.6 GHz at this crossing. Every inverter sits at its own threshold, and at ss, 1.14 V, -40 C the thresholds (0.52 to 0.53 V) leave about 50 mV of drive at mid-supply. A coupled cell's nmos carried 4.3 uA at 82 uA/V, against 16 uA and 168 uA/V at ss_hot. An AC analysis at the self-biased point, with an inductor in series with the feedback resistor to open the loop at 1.6 GHz, gave these gains:

| corner | pins to y | y to o |
|---|---|---|
| tt | 2.75 | 53 |
| ss_hot | 1.96 | 15 |
| ff_cold | 3.54 | 184 |
| ss, 1.14 V, -40 C | 1.88 | 1.75 |

So the chain toggles only when y's own swing is large enough to switch it. With the loop opened and x's bias ramped at 0.125 mV/ns through 20 kOhm, the full input gave every output duty from 87 to 21 % over 1.6 mV of x, while 30 % less input gave 100, 58, 46 and then 0 %. No bias then holds a steady toggle, and the duty loop hunts between stuck high and stuck low. A source amplitude of 0.082 V failed the same way, and 0.090 V toggled at 49.6 %. A 192 um feedback resistor failed the same way too, so the loop's speed is not the cause.

The input pair (7/0.2 um) was longer than it needs to be now that the coupling capacitor removes its offset, so it gave less gain for its input capacitance than a minimum-length pair. At 246 uA its 0.76 V source-gate voltage left 0.10 V across the tail, which sat deep in triode.

## Fix
The pair is now 9/0.13 um. The input capacitance at tt stays at 16.8 fF against 16.9 fF, the pins-to-y gain at ss, 1.14 V, -40 C rises from 1.88 to 2.58, the tail current there rises from 246 to 286 uA, and the pair keeps at least 0.1 V of drain margin at every corner. In the 50 ns run at code 32 the buffer now toggles steadily at a source amplitude of 0.069 V (49.6 %) and 0.064 V (49.4 to 49.9 %), and skips cycles at 0.060 V.

These did not help at 70 % input: five or six coupled cells (x's swing fell, pins to y 1.72 with six), three cells in the first DC-coupled stage (y's swing fell), a 16 um pair load, and a 96 um tail, which lifted d1 to 0.71 V.

Buffer bench figures before and after the fix. The rows judged are the same at each corner, and the power row is judged at tt only.

| figure | tt | ss_hot | ff_cold | ss, 1.14 V, -40 C |
|---|---|---|---|---|
| buffer_duty_low_amp_pct | 50.35 / 50.32 | 50.15 / 50.14 | 50.62 / 50.55 | nan / 50.18 |
| buffer_duty_pct | 50.28 / 50.13 | 50.14 / 50.06 | 50.50 / 50.37 | 50.17 / 50.14 |
| buffer_low_pct_vdd | 0.017 / 0.011 | 0.105 / 0.125 | 0.012 / 0.012 | 0.093 / 0.092 |
| buffer_high_pct_vdd | 99.98 / 99.98 | 99.86 / 99.84 | 99.99 / 99.99 | 99.85 / 99.88 |
| buffer_rise_ps | 30.36 / 30.34 | 44.69 / 44.57 | 21.45 / 21.43 | 38.97 / 38.23 |
| buffer_trim_early_ps | 10.08 / 9.93 | 12.86 / 13.07 | 7.81 / 7.66 | 11.35 / 11.74 |
| buffer_trim_late_ps | 9.43 / 9.33 | 11.85 / 12.10 | 7.28 / 7.20 | 10.46 / 11.00 |
| buffer_trim_step_max_deg | 0.187 / 0.189 | 0.246 / 0.249 | 0.145 / 0.144 | 0.222 / 0.220 |
| buffer_trim_monotonic | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| buffer_trim_duty_move_pct | 0.018 / 0.016 | 0.033 / 0.040 | 0.018 / 0.024 | 0.024 / 0.023 |
| buffer_power_uw | 1366 / 1401 | 1117 / 1172 | 1662 / 1668 | 1060 / 1142 |
| buffer_delay_ps | 409.0 / 379.0 | 535.7 / 495.5 | 319.9 / 295.8 | 582.9 / 524.9 |
| buffer_cin_ff | 16.91 / 16.82 | 15.21 / 14.84 | 18.64 / 18.72 | 16.49 / 16.75 |

The output stage and the trim are unchanged, so rise, fall and duty stay within 0.8 ps and 0.15 %. The faster front end takes 24 to 58 ps off the buffer's delay, the same for every buffer at a corner.

The `buffer_mismatch` deck at tt with five samples gave buffer A's duty from 50.02 to 50.57 % before and from 49.95 to 50.47 % after, and the pair's delay difference from 0.31 to 2.92 ps before and from 0.45 to 1.85 ps after. It was not run at ss_hot or ff_cold.

## Run
The buffer bench (`.venv/bin/python -m noatak.spice buffer`, run through `run_deck` with its folder set) at each corner on the schematic, in `build/buffer/before_CORNER` and `build/buffer/after_CORNER`. Scratch decks in `build/buffer/scratch` at ss, 1.14 V, -40 C unless named: `low.sp` (60 ns at 70 % input, code 32), `low50.sp` and `amp_*.sp` (50 ns at other amplitudes), `open.sp` and `slow_*.sp` (loop opened, x's bias ramped through 20 kOhm), `ac.sp` (gains at 1.6 GHz, every corner) and `op.sp` and `opinfo.sp` (bias points), each on the cell netlist variants `cells_*.spice` written by `variant.py`. `buffer_mismatch` was run with `signoff sim signoff/noatak.toml buffer_mismatch --corner tt -j 1 --out build/buffer/mismatch_before` and `mismatch_after`.
