# Ring: vbn settling at ss cold and the rhigh reference spread

The ring's nmos bias line vbn was held at vdd while disabled and released to its diode (about 0.6 V) through an nmos pass switch gated by en.
That switch has a gate drive of vdd minus 0.6 V, which is below its threshold at ss cold, so vbn fell from the rail by subthreshold current.
A run of the ring at ss cold with code 00 held for the whole 2.4 us showed vbn at 1.09 V 80 ns after enable, 0.80 V after 680 ns and 0.61 V only after 1.5 us (build/ring/hold00_ss_cold).
The frequency at code 00 read 72.2, 69.3 and 61.9 MHz in the first three windows, so the bench's dither step was the drift, not the dither.
At ss with passives bcs (27 C) the same drift ended within about 500 ns and read as a 14.1 % step.
vbp settles within 50 ns because its nmos pass sees a diode near 0.48 V and keeps its drive.

With the line settled, the ring ran at 56.5 MHz at ss cold, below the 60 to 130 MHz the logic takes.
The reference resistor was rhigh, whose sheet spreads 1020 to 1700 Ohm over the corners and moves by -2300 ppm/K, so the resistance alone changed by 1.67:1 from ss cold to ff cold.

## Fix

- vbn is the diode node itself, with no pass switch. An nmos (gate enb) holds it at vss while disabled, which turns the nmos starves off. The current through the resistor stops with the existing pmos switch, so the hold draws no current. In a held-code run at ss cold, made before the resistor change, vbn settled within 30 ns of enable and the ring read 56.55 MHz in each of three windows (build/ring/d2_hold00_ss_cold).
- The resistor is rppd (234 to 286 Ohm sheet, +170 ppm/K), w=1u l=174u, so the resistance changes by 1.22:1 from ss cold to ff cold. Its length centres the corners in the logic's range.

The dither capacitors, the clock driver and the clock load are unchanged.

## Figures

Runs of benches/ring.sp, schematic, one corner at a time through `noatak.spice.run_deck` (as `.venv/bin/python -m noatak.spice ring --corner ss_cold` does, with the run folder under build/ring/). Before is commit 50c1bb5 (the crossings from `make crossings`, ff_cold from the flow's run of the same netlist, tt and ss_hot rerun in build/ring/old/). After is in build/ring/new2/.

Before:

| corner | ring_freq_mhz | d01 | d10 | d11 | ring_dither_step_pct | ring_power_uw | rise (ps) | fall (ps) | disabled supply (uW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 89.74 | 88.81 | 87.90 | 87.01 | 3.13 | 182.6 | 83.5 | 84.1 | 0.027 |
| ss_hot | 69.88 | 68.97 | 68.24 | 67.52 | 3.50 | 136.6 | 119.7 | 125.5 | 0.066 |
| ff_cold | 121.03 | 119.87 | 118.71 | 117.59 | 2.93 | 261.3 | 57.2 | 59.8 | 0.055 |
| ss_cold | 72.18 | 68.57 | 60.55 | below 59.5 | none | 128.5 | 103.0 | 108.9 | 0.006 |
| ss_passives_bcs | 106.64 | 95.30 | 94.36 | 93.45 | 14.11 | 192.8 | 89.6 | 91.1 | 0.011 |
| ff_hot_low | 117.99 | 116.90 | 115.82 | 114.77 | 2.81 | 224.3 | 75.5 | 81.7 | 1.148 |
| ff_passives_wcs | 83.08 | 82.19 | 81.32 | 80.46 | 3.25 | 183.1 | 73.3 | 78.8 | 0.095 |

After:

| corner | ring_freq_mhz | d01 | d10 | d11 | ring_dither_step_pct | ring_power_uw | rise (ps) | fall (ps) | disabled supply (uW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 92.35 | 91.40 | 90.47 | 89.55 | 3.12 | 187.9 | 82.0 | 83.6 | 0.014 |
| ss_hot | 67.99 | 67.26 | 66.54 | 65.84 | 3.27 | 131.4 | 119.9 | 125.5 | 0.045 |
| ff_cold | 123.61 | 122.42 | 121.26 | 120.11 | 2.92 | 266.9 | 59.2 | 61.9 | 0.021 |
| ss_cold | 68.58 | 67.82 | 67.08 | 66.35 | 3.36 | 127.6 | 104.9 | 109.1 | 0.115 |
| ss_passives_bcs | 91.39 | 90.48 | 89.60 | 88.73 | 3.00 | 172.4 | 90.3 | 90.9 | 0.012 |
| ff_hot_low | 103.59 | 102.62 | 101.67 | 100.73 | 2.84 | 193.5 | 75.4 | 83.4 | 0.823 |
| ff_passives_wcs | 92.30 | 91.32 | 90.35 | 89.41 | 3.23 | 203.6 | 73.1 | 76.4 | 0.048 |

Every unit of dither now moves the period by about 1 % (0.95 to 1.12 % a unit over the three units).
The code 00 frequency spans 68.0 to 123.6 MHz and code 11 goes down to 65.8 MHz (ss_hot).

## Disabled supply at ff_hot_low

The deck's bar for the disabled supply is 1 uW.
Before the fix ff_hot_low drew 1.148 uW, so ring_stops_when_disabled read 0 while clk rested at 25 uV.
The split below comes from a copy of the cell with each group of devices on its own supply, disabled, at ff_hot_low (build/ring/leak_ff_hot_low and build/ring/leak_new_ff_hot_low).

| group | before (uW) | after (uW) |
| --- | --- | --- |
| ring stages and gate, 15 | 0.551 | 0.304 |
| clock driver pmos, 32 um | 0.408 | 0.408 |
| reference, holds and enable inverter | 0.124 | 0.042 |
| taper, two stages | 0.058 | 0.058 |
| output gate | 0.007 | 0.007 |
| total | 1.148 | 0.819 |

The nmos starves are now off while disabled, so every stage whose output rests high leaks through two off devices in series instead of one.
The reference group also leaks less.
The bench reads 0.823 uW and the flag holds at ff_hot_low.
The largest single leak left is the clock driver's pmos. A header switch or a longer channel there would take off up to 0.4 uW more, but it would slow the clk rise, so it was not made.

## Spacing bench ring deck

benches/spacing_ring.sp was run with the spacing bench's own window parameters and read with its ring reading (build/ring/spacing_old/ and build/ring/spacing_new/).

| corner | ring before (MHz) | after | dither step before (% a code) | after |
| --- | --- | --- | --- | --- |
| tt | 89.643 | 92.237 | 1.043 | 1.035 |
| ss_hot | 70.039 | 67.950 | 1.265 | 1.089 |
| ff_cold | 120.772 | 123.344 | 0.973 | 0.977 |

The 1.265 % at ss_hot was the same drift, because that deck reads dither 3 only 80 ns after dither 0.
