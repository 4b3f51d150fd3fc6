# noatak-clock

noatak-clock is integer-N clock generator IP for the PHY of a wide stacked-memory interface, in
IHP SG13G2 at 1.2 V. A 3.2 GHz LC oscillator is locked to a 100 MHz reference (N = 32) and divided
to quadrature at 1.6 GHz. A capacitive interpolator turns the four quadrature phases into the
eight 45-degree phases that the DQ serializers need, and CML-to-CMOS buffers with a 6-bit delay
trim each drive them. The control logic searches the band, detects lock and loss of lock, and
calibrates the phases from the counts of an on-chip monitor (a free-running ring near 90 MHz
clocking StrongARM samplers).

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and
capacitors, simulated in ngspice 45 with junction areas and estimated wire loads. The logic is
synthesisable SystemVerilog. Its lock detector is co-simulated in the loop through `d_cosim` with
Verilator, and the whole logic is tested in cocotb against the loop model.

```
 ref 100 MHz ─►┌─────┐ up/dn ┌──────┐ vctrl ┌────────────┐ 3.2 GHz ┌──────┐ I,Q 1.6 GHz ┌──────────────┐   ┌──────────┐
               │ PFD ├──────►│  CP  ├───┬──►│ VCO (LC)   ├────────►│ DIV2 ├────────────►│ INTERPOLATOR ├──►│ BUFFER×8 ├─► ph[7:0]
          ┌───►└──┬──┘       └──┬───┘  LF   │ band[3:0]  │         │ CML  │             │ 8 cells,     │   │ CML→CMOS │   (50 fF each)
          │ fb    │ phase_err     │ preset  └────────────┘         └──┬───┘             │ trim 8×4 bit │   │ dtrim 8×6│
          │       │         mid ┌─┴──────────┐                        │ I             └──────▲───────┘   └────┬─────┘
          │       │   ┌────────►│vctrl_window├─► low, high            │                      │ trim, dtrim     │ ph[7:0]
          │       ▼   │         └────────────┘                        │               ┌──────┴──────┐  ┌─────▼──────┐  ┌──────┐
          │  LOGIC: sequencer, lock_detect, trim_lms, bist_count, regs◄───────────────┤ noatak_ctrl │◄─┤ SAMPLER×8  │◄─┤ RING │
          │                       ┌──────────────────────┐            │               └─────────────┘  └────────────┘  └──────┘
          └───────────────────────┤ DIV16: CML ÷2, TSPC ÷8├◄───────────┘ (rst from the logic, tap200 to the frequency count)
                                  └──────────────────────┘
 BIAS (bandgap, V_BG over rppd) ─► CP, VCO tail, DIV2, DIV16
```

## Status

Every block of the diagram is built on transistors except the monitor's phase selectors, which
are being built: the logic already steps the rotation and checks every word, and the count model
takes the rotation, while the selector's first cut (`cells/selector.sp`, its bench
`benches/selector_mismatch.sp`) misses its own skew, pin and rise targets in hand runs and is not
yet in the sign-off configuration. The parent `cells/monitor.sp`, the monitor bench and `make bist`
follow, so the row monitor_error has no figure yet. The whole loop on
transistors has not been run to its end at any corner (`make loop`, about four hours a corner);
CI serves the lock rows with the two-run substitute.

These rows of the specification miss in CI at d4622ce, each with its figures and attempts in
`signoff/pending`:

| row | best figure (CI) | limit |
|---|---|---|
| spacing_trimmed | 2.515 degrees at ss_hot sample 2, worst of fifteen samples (0.62 to 2.515) | at most 2.5 degrees |
| sampler_offset | 2.04 ps at tt sample 2, 6 of 15 samples over | at most 1.2 ps |
| model_phase_step | 17.65 to 21.09 % | at most 20 % |
| model_frequency_step | 5.98 to 21.59 % | at most 20 % |
| logic_bench | 4 of 106 cases (the 95 and 105 MHz out-of-range cases) | no failure |

The list also holds the plan's first-cut targets that are missed (PFD reset pulse at the corners,
pump scale by band, DIV16's first edge, the window's fixed high trip, the interpolator's trim
step, DIV2's swing) and the PFD's DC state at ss, 1.14 V, -40 C.

## Commands

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors: phase step from the aligned start, then a 0.25% reference step at 1 us, 3 us in all (hours) |
| `make loop-phase CORNER=tt` | the whole loop on transistors, the phase step alone, 1.6 us |
| `make loop-substitute CORNER=tt` | the two runs that CI serves the lock rows with, and the model from the same start |
| `make loop-profile CORNER=tt` | the CPU time of a 30 ns whole-loop run with each block in turn behavioural |
| `make test` | `make layout` (the hand-run benches and pytest take the extracted interpolator), the pytest cases, then `signoff run signoff/interpolator.toml` and `signoff run signoff/noatak.toml` |
| `make layout` | draws the interpolator in Magic (`layout/interpolator.tcl`) and marks its rhigh bodies (`make gds`, which the layout fault rebuilds with), then writes its extracted netlist with `signoff extract` |
| `make layout-picture` | renders `doc/interpolator_layout.png` from the layout with KLayout |
| `make spacing SEED=1 CORNER=tt` | one mismatch sample of DIV2, the extracted interpolator and the eight buffers, calibrated by the model's copy of trim_lms in rounds on the transistors (15 to 21 minutes of CPU) |
| `make sampler SEED=1 CORNER=tt` | one mismatch sample of the sampler on a transistor buffer's edges, against the corner's nominal sampler (about 5 minutes of CPU) |
| `make blocks CORNER=tt` | every block bench at one corner, the model's fit, lock time, peaking, bandwidth and spur |
| `make bench B=vco CORNER=tt` | one block bench |
| `make model STEP=phase CORNER=tt` | the loop model's phase (or frequency) step response at a corner |
| `make logic` | the cocotb bench under Icarus and Verilator and the Icarus reset test |
| `make flow` | `noatak_ctrl` through the kit's stock OpenROAD flow at the slow and fast corners, its violations and slacks, and `doc/logic_layout.png` |
| `make crossings` | each leaf block's shortest deck at the four crossings, and the table of results (about 50 minutes of CPU, two runs at a time) |
| `make datasheet RUN=<folder> LABEL="CI at <commit>, <date>"` | `doc/datasheet.md` and its plots from the folder of a whole `signoff run signoff/noatak.toml` |
| `make cputime RUN=<folder>` | each bench's CPU minutes at each corner and sample of a whole sign-off run |

Both README commands set themselves up on a fresh machine: the Makefile makes the pinned Python
environment (`requirements.txt`) in `.venv` and builds the lock detector's co-simulation library
with `tb/build_cosim.sh`. They need ngspice 45, Verilator, Icarus Verilog, g++ and the IHP SG13G2
PDK under `$PDK_ROOT`.

The project needs the `signoff` command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Results

"CI" is the run of `.ci/run` (`make test`: `make layout`, pytest, `signoff run
signoff/interpolator.toml`, then `signoff run signoff/noatak.toml`) on a clean clone at commit
d4622ce, cloned beside the project so that its shared folder is beside it as in CI, with an empty
HOME, started at 04:10 on 2026-12-24 with nothing else on the machine. It passed its 325 pytest
cases, and the drawn interpolator ended SIGNOFF PASS. The whole IP ended SIGNOFF OPEN (exit 0): 46
of 52 rows met, every failing row on the pending list, and all three planted faults caught. The
run took 7253 s (121 minutes) of wall time on 8 cores, over the project CI's 7200 s (see CI time
below). Its figures equal those of CI at 6af72d9 to the table's four digits but for the flow's
slacks, after the placement density went from 0.60 to 0.50, and the spacing bench's trimmed rows
(spacing_trimmed, duty_trimmed_low, duty_trimmed_high), whose eight samplers now draw their
offsets in decks of their own. The sections below that quote CI at 6af72d9, 6568583 or 355ca20
for other rows hold for this run too.

The table is the datasheet's (`doc/datasheet.md`, written by `make datasheet` from that run's
folder). "Schematic" means the hand-written netlists with junction areas and estimated wire
loads; "extracted" means that the interpolator in the run is its layout's capacitance
extraction.

| row | figure | unit | limit | tt | ss_hot | ff_cold | status | source |
|---|---|---|---|---|---|---|---|---|
| `logic_bench` | failed cases of the self-checking bench under Icarus and Verilator | cases | at most 0 | 4 |  |  | missed | RTL, cocotb under Icarus and Verilator |
| `logic_cases` | cases run by the self-checking bench | cases | at least 8 | 106 |  |  | met | RTL, cocotb under Icarus and Verilator |
| `reset_unknowns` | outputs unknown after reset in Icarus | outputs | at most 0 | 0 |  |  | met | RTL, cocotb under Icarus and Verilator |
| `flow_violations` | detailed-route violations of the logic in the kit's stock OpenROAD flow | markers | at most 0 | 0 |  |  | met | logic netlist, OpenROAD flow |
| `flow_setup_slack` | worst setup slack at the slow corner with a 5% derate | ns | at least 0 | 0.2494 |  |  | met | logic netlist, OpenROAD flow |
| `flow_hold_slack` | worst hold slack at the fast corner with a 5% derate | ns | at least 0 | 0.0555 |  |  | met | logic netlist, OpenROAD flow |
| `vco_range_low` | lowest frequency of the lowest band | GHz | at most 3.12 | 2.88 | 2.763 | 3.009 | met on the schematic | schematic |
| `vco_range_high` | highest frequency of the highest band | GHz | at least 3.28 | 3.515 | 3.389 | 3.64 | met on the schematic | schematic |
| `band_overlap` | least overlap of adjacent bands, as a share of the lower band's span | % | at least 20 | 31.65 | 24.28 | 32.21 | met on the schematic | schematic |
| `lock_time` | enable to lock, band search included | us | at most 25 | 13.55 | 13.52 | 13.42 | met on the schematic | model |
| `jitter` | integrated 10 kHz to 40 MHz at 1.6 GHz | ps | at most 1.5 | 0.7121 | 0.8698 | 0.4831 | met on the schematic | model, noise estimate |
| `reference_spur` | at the oscillator, from the PFD and pump bench with the oscillator's gain | dBc | at most -40 | -70.77 | -69.41 | -67.59 | met on the schematic | schematic |
| `power` | whole IP with buffers and monitor | mW | at most 45 | 29.78 |  |  | met on the schematic | schematic |
| `peaking` | closed-loop peaking | dB | at most 1 | 0.6771 | 0.7623 | 0.6229 | met on the schematic (stretch) | model |
| `bandwidth` | open-loop unity-gain frequency, every band | MHz | 1.6 to 2.4 | 3.197 | 1.296 | 3.641 | missed on the schematic (stretch) | model |
| `lock_transistors_tt` | reference cycles at the end of the run with lock asserted and phase error within 50 ps | cycles | at least 32 | 186 |  |  | met on the schematic | schematic |
| `lock_transistors` | reference cycles at the end of the run with lock asserted and phase error within 50 ps | cycles | at least 32 | 186 | 132 | 254 | met on the schematic | schematic |
| `model_phase_step` | largest model-minus-transistor phase error after a phase step, as a share of its peak | % | at most 20 | 18.46 | 17.65 | 21.09 | missed on the schematic | model against the schematic |
| `model_frequency_step` | largest model-minus-transistor phase error after a reference frequency step, as a share of its peak | % | at most 20 | 16.73 | 21.59 | 5.977 | missed on the schematic | model against the schematic |
| `spacing_trimmed` | largest \|adjacent spacing - 45 deg\| after the LMS trim on the monitor, 5 samples | deg | at most 2.5 | 0.7975 to 1.475 | 1.055 to 2.515 | 0.6236 to 1.421 | missed on the schematic | extracted interpolator, model for the trim |
| `spacing_untrimmed` | largest \|adjacent spacing - 45 deg\| at mid trim codes, 5 samples | deg | at most 4 | 0.9389 to 4.158 | 2.843 to 4.658 | 1.423 to 3.426 | missed on the schematic (stretch) | schematic |
| `duty_low` | lowest duty cycle of the eight phases, untrimmed, 5 samples | % | at least 47 | 49.29 to 49.99 | 49.54 to 50.22 | 49.54 to 50.03 | met on the schematic | schematic |
| `duty_high` | highest duty cycle of the eight phases, untrimmed, 5 samples | % | at most 53 | 50.18 to 50.49 | 50.55 to 50.94 | 50.39 to 50.68 | met on the schematic | schematic |
| `monitor_error` | largest \|monitor reading - direct spacing\| on the same bench, 5 samples | deg | at most 1.5 |  |  |  | not measured | transistor samplers, counts from the model |
| `lock_window_early` | phase_err is high with the feedback 3 ns ahead of the reference | flag | at least 1 | 1 | 1 | 1 | met on the schematic | schematic |
| `lock_window_late` | phase_err is high with the feedback 3 ns behind the reference | flag | at least 1 | 1 | 1 | 1 | met on the schematic | schematic |
| `lock_window_aligned` | phase_err is low with the feedback aligned to the reference | flag | at most 0 | 0 | 0 | 0 | met on the schematic | schematic |
| `device_voltage_pair` | largest voltage across any two terminals of the oscillator's cross-coupled pair | V | at most 1.6 | 1.399 | 1.287 | 1.503 | met on the schematic | schematic |
| `device_voltage_varactor` | largest voltage across any two terminals of a varactor | V | at most 1.6 | 1.399 | 1.287 | 1.503 | met on the schematic | schematic |
| `device_voltage_switch` | largest voltage across any two terminals of a band switch | V | at most 1.6 | 1.358 | 1.256 | 1.45 | met on the schematic | schematic |
| `check_divide_low` | fewest oscillator cycles in a feedback period of the check run on transistors | cycles | at least 32 | 32 | 32 | 32 | met on the schematic | schematic with the extracted interpolator |
| `check_divide_high` | most oscillator cycles in a feedback period of the check run on transistors | cycles | at most 32 | 32 | 32 | 32 | met on the schematic | schematic with the extracted interpolator |
| `check_correction` | every pump pulse of the check run with 100 ps or more of error moves vctrl the way that shrinks it | flag | at least 1 | 1 | 1 | 1 | met on the schematic | schematic with the extracted interpolator |
| `model_jitter` | integrated 10 kHz to 40 MHz at 1.6 GHz, from the decks the model takes | ps | at most 1.5 | 0.7121 |  |  | met on the schematic | model, noise estimate |
| `buffer_duty_mismatch` | duty of one buffer at mid delay code under mismatch, settled output, 5 samples | % | 48.5 to 51.5 | 49.95 to 50.47 | 49.77 to 50.39 | 50.21 to 50.69 | met on the schematic | schematic |
| `buffer_pair_delay` | delay difference of two buffers on swapped inputs, as buffers k and k+4 see the interpolator, under mismatch, 5 samples | ps | at most 6 | 0.446 to 1.85 | 0.392 to 3.004 | 0.504 to 1.436 | met on the schematic | schematic |
| `buffer_swing_low` | low level of the buffer's settled output into 50 fF at mid delay code | % of vdd | at most 10 | 0.01102 | 0.1247 | 0.01224 | met on the schematic | schematic |
| `buffer_swing_high` | high level of the buffer's settled output into 50 fF at mid delay code | % of vdd | at least 90 | 99.98 | 99.84 | 99.99 | met on the schematic | schematic |
| `buffer_rise` | 20 to 80 % rise of the buffer's settled output into 50 fF at mid delay code | ps | at most 60 | 30.34 | 44.57 | 21.43 | met on the schematic | schematic |
| `buffer_trim_early` | rising edge at delay code 32 less the edge at code 0, settled output | ps | at least 6 | 9.934 | 13.07 | 7.662 | met on the schematic | schematic |
| `buffer_trim_late` | rising edge at delay code 63 less the edge at code 32, settled output | ps | at least 6 | 9.334 | 12.1 | 7.199 | met on the schematic | schematic |
| `buffer_trim_step` | largest rising-edge step of one delay code, in degrees of the 1.6 GHz period, settled output | deg | at most 0.3 | 0.1894 | 0.2488 | 0.144 | met on the schematic | schematic |
| `buffer_trim_monotonic` | every higher delay code moves the rising edge later, settled output | flag | at least 1 | 1 | 1 | 1 | met on the schematic | schematic |
| `buffer_trim_duty` | highest less lowest duty over all 64 delay codes, so the trim moves the falling edge with the rising one | % | at most 0.5 | 0.01604 | 0.04027 | 0.02436 | met on the schematic | schematic |
| `buffer_power` | one buffer with its 50 fF load at 1.6 GHz | uW | at most 1500 | 1401 |  |  | met on the schematic | schematic |
| `sampler_offset` | largest move of the sampler's rising or falling decision instant from the corner's nominal sampler, on a transistor buffer's edges, under mismatch, 5 samples | ps | at most 1.2 | 0.3985 to 2.042 | 0.2182 to 1.703 | 0.1358 to 1.287 | missed on the schematic | schematic |
| `duty_trimmed_low` | lowest duty of the eight phases at the calibrated codes, last transistor run, 5 samples | % | at least 47 | 49.53 to 49.86 | 49.33 to 49.82 | 49.79 to 50.07 | met on the schematic | extracted interpolator |
| `duty_trimmed_high` | highest duty of the eight phases at the calibrated codes, last transistor run, 5 samples | % | at most 53 | 50.2 to 50.51 | 50.08 to 50.56 | 50.41 to 50.75 | met on the schematic | extracted interpolator |
| `window_low_threshold` | vctrl_window low trip on the filter's integrating node, just below the pump's compliance | V | 0.22 to 0.28 | 0.2413 | 0.2293 | 0.2528 | met on the schematic | schematic |
| `window_high_threshold` | vctrl_window high trip, above the pump's compliance and below a railed pump's level | V | 0.87 to 1 | 0.9357 | 0.892 | 0.9814 | met on the schematic | schematic |
| `window_load` | capacitance the window adds to the filter's integrating node | fF | at most 10 | 7.328 | 7.005 | 7.666 | met on the schematic | schematic |
| `window_leak` | current the window draws from the filter's integrating node | nA | at most 1 | 0.006574 | 0.002636 | 0.01476 | met on the schematic | schematic |
| `logic_trim_cases` | failed cases of the trim_lms test module under Icarus and Verilator | cases | at most 0 | 0 |  |  | met | RTL, cocotb under Icarus and Verilator |
| `div16_reset_holds` | fb and tap200 stay low while DIV16 is held in reset | flag | at least 1 | 1 | 1 | 1 | met on the schematic | schematic |
| `div16_release` | release edge to the first fb edge, worst over the release phase; the aligned start's budget is 2 ns | ps | at most 2000 | 1642 | 1866 | 1570 | met on the schematic | schematic |

Other figures of the same run (blocks bench, schematic, and the model's noise estimate):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter by source: oscillator / pump / R1 / dividers and buffer | 0.594 / 0.370 / 0.085 / 0.102 ps | 0.701 / 0.483 / 0.119 / 0.134 ps | 0.351 / 0.313 / 0.069 / 0.088 ps |
| free-running oscillator phase noise at 1 MHz (3.2 GHz) | -99.0 dBc/Hz | -99.3 dBc/Hz | -101.7 dBc/Hz |
| power of the whole IP (eight buffers / eight samplers) | 29.78 mW (11.21 / 1.19) | 25.89 mW (9.38 / 1.06) | 33.97 mW (13.34 / 1.33) |
| pump UP/DN mismatch, worst / preset | 0.82 % / 0.560 V | 2.51 % / 0.531 V | 1.70 % / 0.588 V |
| PFD reset pulse | 231.7 ps | 328.3 ps | 169.7 ps |
| DIV16 release to first fb edge, worst | 1.64 ns | 1.87 ns | 1.57 ns |
| buffer duty / input capacitance / power at mid code | 50.13 % / 16.8 fF / 1.40 mW | 50.06 % / 14.8 fF / 1.17 mW | 50.37 % / 18.7 fF / 1.67 mW |
| buffer rise into 50 fF / delay trim early, late | 30.3 ps / 9.93, 9.33 ps | 44.6 ps / 13.07, 12.10 ps | 21.4 ps / 7.66, 7.20 ps |

Figures from hand runs of single benches (`make bench B=... CORNER=...`, schematic unless marked):

| figure | value | limit or target | run |
|---|---|---|---|
| pump static phase error at vctrl 0.6 V (tt, ss_hot, ff_cold) | 2.3, 6.0, -7.3 ps (-3.9 ps at tt before the fix) | about 10 ps | `benches/static_error.sp` by hand |
| vctrl_window trips (tt, ss_hot, ff_cold) | low 0.241, 0.229, 0.253 V; high 0.936, 0.892, 0.981 V | 0.2 and 0.78 of vdd within 30 mV | `benches/vctrl_window.sp` by hand |

## Loop

### Start

Every transistor run starts as the product does. The reference runs from 5 ns with 50 ps edges.
The pump's preset holds vctrl at its preset voltage (20/43 of vdd, 0.560 V at tt, placed at the
point where the bands reach as far up as down at ss_hot) while the oscillator starts, and DIV16
is held in reset. Both are released 80 ps after the third reference edge (25.08 ns), as a flop of
the logic would release them. The CML divide-by-two ahead of DIV16's TSPC stages is not reset,
so the first feedback edge comes 0.5 to 1.9 ns after the release, and the loop starts with that
phase error (1.10 ns at tt in the runs below). The band is the one the sequencer keeps: the
nearer to N times the reference of the two bands around it, measured at the preset with DIV2 as
the oscillator's load, and the pump's code follows the band (3 for bands 0 to 3, down to 0 for
bands 12 to 15).

Before the transient, each run solves its own deck at 27 C and carries the solution to the
corner's temperature by a DC sweep, and the transient starts from every node voltage of that
sweep. At -40 C no stepping method found the operating point from seeds of the bandgap alone (see
`doc/failures/loop-operating-point.md`).

### Two-run substitute (CI)

The whole loop on transistors takes hours a corner, so CI's `loop` bench serves the lock rows with
the specification's two runs, started as above, side by side:

- The settling run (4 us, steps of at most 50 ps, a 0.25% reference step at 1 us) has the PFD,
  pump, filter, vctrl_window, bias and lock detector on transistors, and the oscillator and both
  dividers as one phase model on the kept band's measured curve (seven points from 0.3 to 0.9 V,
  through the same monotone cubic that the loop model uses). It gives `lock_held_cycles`: the
  reference cycles at the end of the run with lock asserted and the phase error within 50 ps.
- The check run has every block on transistors for ten reference cycles after the release, at
  steps of at most 6.25 ps. It gives the oscillator cycles in each feedback period and whether
  every pump pulse in a cycle with at least 100 ps of error moves vctrl the way that shrinks it.

The run is 4 us because the aligned start leaves about 1.1 ns of error and the preset lies 0.19 V
(tt) to 0.24 V (ss_hot) below the settled vctrl, so the integrating capacitor charges through the
phase error for about 2 us, and the frequency step's tail then decays with R1·C1 = 0.82 us. In a
3 us run at ss_hot the error was still 32 ps at the end and lock was held for only 23 cycles
(loop bench by hand).

The bench then runs the loop model from the settling run's start (band, pump code, preset and
first error) over the same reference edges, and prints the largest difference before the step as
a share of the run's peak error (`model_phase_error_pct`) and the largest difference of the error's
move after the step as a share of that move's peak (`model_frequency_error_pct`). The model's pump is the
pump bench's DC table scaled twice: by the bias block's output at the corner over the bench's
ideal 50 uA, and by the short-pulse efficiency, the static-error bench's slope times C1 + C2 over
the DC current at 0.6 V (0.94, 0.91 and 0.89 at tt, ss_hot and ff_cold). A `make loop-phase` run
prints the same comparison over the span it reached (`model_whole_phase_error_pct`).

### Whole loop on transistors

`make loop` and `make loop-phase` run every block on transistors, with vctrl_window and the
co-simulated lock detector, started as above, with the interpolator as DIV2's load and each of
its outputs loaded by two buffer inputs as kit capacitors (20.6 fF a pin). ngspice streams the
run to a rawfile, so a run that cannot end in time is read as far as it got
(`--reread` reads a run already in its folder). The runs print `lock_held_cycles`, the final
phase error and vctrl, and the loop model's agreement over the span they reached
(`model_whole_phase_error_pct`: the model, fitted to the loop bench's benches at the corner and
started from the run's band, preset and first error, as a share of the run's peak error). The
CPU and wall times of the tt and ff_cold runs are the ngspice process's own when they were
stopped, from `ps`; the finished ss_hot run printed its own.

This stop's run holds the extracted interpolator (`make loop-phase CORNER=tt` on the cells of
commit a66ce2f, `python -m noatak.loop --whole --phase-only --jobs 1`, one core, at the lowest
priority while CI ran for 67 of its 209 minutes, the machine shared with the design work before that). It runs at 11.6 s of CPU per simulated ns
against 7.6 s with the schematic interpolator, so it could not reach lock within the session and
was stopped:

| run | corner | band | start error | reached | result | model over the span | CPU | wall |
|---|---|---|---|---|---|---|---|---|
| phase step alone, extracted interpolator | tt | 8 | 0.725 ns | 0.801 us, stopped at the session's end | no lock yet; 112 ps and vctrl 0.660 V at the end, falling by about 8 ps each 50 ns | 22.6 % (to 0.80 us) | 151 min | 209 min |

Over the same span the schematic run's error fell from 1.02 ns to 71 ps by 0.775 us, and this
run's from 0.725 ns to 91 ps: the slow tail after the first 300 ns is the same in both.

The previous stop's runs, on the cells of commit 8d63b6d with the schematic interpolator (the pump with its 20 kOhm
replica resistor, the second-round buffer loads), `python -m noatak.loop --whole --phase-only
--stop 2e-6`, one core each, the machine shared with two CI runs for two of their four hours:

| run | corner | band | start error | reached | result | model over the span | CPU | wall |
|---|---|---|---|---|---|---|---|---|
| phase step alone | tt | 8 | 1.02 ns | 1.699 us, stopped at the session's end | lock asserted, held 23 cycles at the end; 15.7 ps and vctrl 0.658 V at the end | 17.3 % (to 1.70 us) | 215 min | 272 min |
| phase step alone | ss_hot | 11 | 1.52 ns | 2.0 us, finished | lock held 47 cycles at the end (at least 32 asked), 9.3 ps and vctrl 0.667 V at the end | 9.4 % | 182 min | 237 min |
| phase step alone | ff_cold | 5 | 0.67 ns | 1.630 us, stopped at the session's end | lock asserted, held 23 cycles at the end; -13.9 ps and vctrl 0.568 V at the end | 30.0 % (to 1.63 us) | 213 min | 269 min |

Read again this stop, the tt and ff_cold rawfiles reach 1.729 and 1.646 us, with lock held 26 and
25 cycles (14.7 and -13.5 ps, vctrl 0.658 and 0.568 V), because those runs went on for a few
minutes after the reading above; their CPU times are those of the reading.

`make loop` (the reference step at 1 us, then 3 us to settle) runs 4 us; at the 7.6 s of CPU
per simulated ns that the tt run took, that is about 500 minutes on one core, longer than a
session, and it has not been started. Its first microsecond is the same run as
`make loop-phase`.

The whole loop at ss_hot settles at vctrl 0.667 V, and the substitute's settling run at the same
corner stands at 0.668 V just before its reference step (CI at 39e9b62): on the same reference
the two agree. (An earlier version of this page compared the whole loop with the settling run's
final vctrl, 0.762 V, which is after the 0.25 % step, and wrongly concluded that the oscillator
runs faster in the whole loop.) At ff_cold the model misses most in the first 200 ns, where the
run's error falls more slowly than the model's from about 0.67 ns, as in the settling run
(doc/failures/model-pump-charge.md).

Earlier runs, on the cells of the previous stop (the pump before its replica fix, the first-round
buffer loads of 35.8 fF), each on one core with the machine shared by the design work:

| run | corner | band | start error | reached | result | CPU | wall |
|---|---|---|---|---|---|---|---|
| phase step alone | tt | 8 | 1.06 ns | 1.236 us, stopped for CI | within 50 ps from 0.80 us, lock not yet asserted, 16 ps and vctrl 0.663 V at the end | 162 min | 214 min |
| phase step alone | ss_hot | 11 | 1.83 ns | 1.6 us, finished | lock asserted at 1.585 us, held 1 cycle; -9 ps and vctrl 0.664 V at the end | 149 min | 186 min |
| phase step alone | ff_cold | 5 | 0.66 ns | 1.213 us, stopped for CI | within 50 ps from 1.02 us, lock not yet asserted, -36 ps and vctrl 0.555 V at the end | 161 min | 211 min |
| phase step, then the reference step | tt, ss_hot, ff_cold | 8, 11, 5 | as above | 93, 129 and 74 ns | stopped to give their cores to the runs above | 12.8, 12.1, 11.8 min | 49, 48, 47 min |

### Where the whole loop's time goes

A 30 ns run at tt with every block on transistors took 224 s of CPU (`make loop-profile`, which
includes the operating point, on the repaired pump and the first-round buffer loads). Each row is the same run with one block behavioural; the share is
the CPU time saved as a fraction of the whole. The shares overlap, because each block also sets
the time step of the others.

| block made behavioural | CPU for 30 ns | share |
|---|---|---|
| oscillator | 126.6 s | 44 % |
| interpolator | 132.8 s | 41 % |
| PFD | 169.4 s | 25 % |
| DIV16 | 177.1 s | 21 % |
| DIV2 | 180.5 s | 20 % |
| charge pump | 190.8 s | 15 % |
| bias | 193.6 s | 14 % |
| vctrl_window | 214.0 s | 5 % |

The oscillator sets the 6.25 ps step, and the interpolator's 32 trim switches and their unit
capacitors add the most unknowns, so these two blocks are where a faster whole loop must start.

## Logic

The control logic is synthesisable SystemVerilog in `rtl/`, clocked by the reference, with the
top `noatak_ctrl`. The register map is in `doc/registers.md`.

| module | function |
|---|---|
| `sequencer` | bias wait, binary band search by counting tap200 (windows of 64, 64, 128 and 256 reference cycles), the nearer of two bands, pump code from the band, preset and DIV16 released on one reference edge, lock time-out and band steps toward the window, restart on loss of lock |
| `freq_count` | tap200 counter over a window of reference cycles, handed over in Gray code |
| `lock_detect` | lock after 128 clean cycles with the filter's integrating node inside the window for the last 8; loss after 4 bad cycles |
| `trim_lms` | coarse step on the capacitor codes (2^18 samples, pairs held within 0.4 degree) and fine step on the 6-bit delay codes (2^22 samples, edges held within 0.2 degree), positions referred to the mean of all eight; done only after one more long window at the final codes reads every position within the hold; saturation flags and a limit of 40 passes; failed with the monitor flagged where a window holds over 0.5 % words with other than two disagreements or its disagreements miss twice its samples by as much; one lane a cycle through one datapath, 22 cycles a coarse pass and 18 a fine one |
| `bist_count` | ring-clock counters of H(k) and D(k) over a window in eight parts, one a rotation of the selectors (`rot[7:0]`, zero while idle), four ring cycles uncounted after each step, each word rotated back; a count of words with other than two disagreements; the samplers' outputs taken on the ring clock's falling edge, half a ring period after the samplers fire; a 31-bit LFSR on the ring's dither, snapshot by request and acknowledge |
| `regs` | control, status, band, codes and counts on a synchronous register port |

`trim_lms` reads each lane's counts from `bist_count` in the eight cycles after the window's
acknowledge, so the snapshot must hold for those cycles. `bist_count` keeps it until the next
window ends, a short window (2^18 samples) at the soonest.

The cocotb bench (`make logic`) runs under Icarus and Verilator and closes its loops around the
Python model: `noatak.model.LoopModel` on the committed fit `tests/cases/fit_tt.json` (generated
by `python -m noatak.model` from the tt block benches) for band search, lock and loss, and the
monitor's count generator `noatak.counts` for calibration. Its cases, the Icarus reset test and
the result of the CI run (102 of 106 cases pass and 0 unknown outputs after reset at d4622ce and
6af72d9, 88 of 92 before the rotation at 10f3e7f, 355ca20 and 6568583) are listed below. A case that
fails stays in and is printed as a miss.

| case group | result (CI) |
|---|---|
| band search and lock at 97.5, 100 and 102.5 MHz and in a band-edge gap | pass |
| a loop railed 0.03% short never locks, and the band steps | pass |
| slips of 0.05% and 0.5% both ways | pass |
| aligned start and an early loss of lock | pass |
| calibration from untrimmed pair errors and buffer delays, with count noise and a 6.5 ps sampler bias | pass |
| calibration that cannot succeed, delay codes at a rail (ends failed with the buffer's flag), abort | pass, codes agree pass by pass with the model's copy |
| a confirming window that reads a position outside the hold, and an end by back-and-forth steps, both confirmed before done | pass |
| a plant that moves as the fine step ends, a delay step coarser than the hold, a calibration resumed from earlier codes | pass: done only on a true reading at the final codes, or failed |
| calibration interrupted by a loss of lock | pass |
| the counts recorded from spacing sample 1 at tt, window by window through trim_lms | pass, the model's codes pass by pass |
| references of 95 and 105 MHz end with out_of_range | miss under both simulators: the bank reaches those references at tt and the loop model locks there, and the logic holds no absolute frequency |
| a stopped reference clears lock within 2 us (watchdog on the ring clock), enable dropped mid-search and mid-calibration | pass |
| register reads, writes and reset values; bist_count on short windows against a Python count, with sampler outputs that change 150 ps after the firing edge | pass |
| the rotation stepping through a window and zero while idle, rotated words counted for their own phase, a dead sampler counted as invalid, a dead path that ends calibration failed with the monitor flagged, and the window checks at their 0.5 % bounds | pass |
| Icarus reset test | 0 unknown outputs |

## Logic layout

`make flow` takes `noatak_ctrl` through the kit's stock OpenROAD flow on ihp-sg13g2 with
`flow/config.mk` and `flow/noatak_ctrl.sdc`, timed at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5 % derate. The synthesis keeps the hierarchy, so that the monitor
counters keep their carry trees (`doc/failures/logic-flow-counter-ripple-chains.md`). The
command bench `flow` reads the route violations and each corner's worst slack from the flow's own
reports, and fails on a report that is missing or cannot be read.

| clock | period | source |
|---|---|---|
| reference | 10 ns | 100 MHz |
| tap200 | 5 ns | DIV16's 200 MHz tap |
| ring | 7.5 ns | 123.6 MHz at ff_cold, dither code 00 (ring bench, schematic), less 7.9 % |

The three clocks are asynchronous to each other. The Gray-coded count and the snapshot handshake
that cross them are held to a maximum delay (tap to reference 4 ns, ring to reference one ring
period). The samplers' outputs `s[7:0]` arrive 0.718 ns after the ring's rising edge at the
latest and 0.238 ns at the earliest (sampler bench, ss_hot and ff_cold, schematic), and the
counters take them on the falling edge.

| figure | value | limit |
|---|---|---|
| route violations | 0 | 0 |
| worst setup slack, slow corner | +0.249 ns | at least 0 |
| worst hold slack, fast corner | +0.056 ns | at least 0 |
| standard cells (fill not counted) | 14,421 | |
| area, utilisation | 237,120 um2, 48 % | |
| flow time on 4 threads beside the other benches | 74.1 min wall, 103.3 min CPU, 87 min of it in detailed routing (49.1 min wall) | |

These are the figures of the flow bench in CI at d4622ce, at placement density 0.50. At 0.60 (CI
at 6af72d9) the cells crowded the middle of the die, detailed routing started from 5900
violations against 5258 now and took 101 minutes of CPU, and the block had 14,222 cells and
232,441 um2 with slacks of +0.159 and +0.058 ns. Of the 221,010 um2 that synthesis
reports, `bist_count` takes 88,148 and `trim_lms` 88,356 (6,337 cells). In CI at 6568583, before
the rotation and the monitor's checks, they took 80,109 and 72,181 um2, the block had 12,126
cells and 208,703 um2, and the flow took 42.5 minutes of CPU, 24 of them in detailed routing.
`trim_lms` works one lane a cycle through one datapath, which took it from 156,619 um2 and 13,981
cells (CI at 355ca20) to 72,181 um2 and 4,671 cells (CI at 6568583). `rot[7:0]` is held to the
dither's ring-referenced output delay, because the reference-referenced bound of the analog
outputs left it -0.95 ns. The flow's GDS was not run through KLayout's DRC or LVS.

![routed noatak_ctrl](doc/logic_layout.png)

## Interpolator layout

The interpolator is drawn by `layout/interpolator.tcl`, a Magic script that places the kit's own
devices (`sg13g2::` generators for the pmos switches, inverters, MIM units and rhigh resistors)
and draws every wire at explicit coordinates. The eight cells are two footprints, the 0-degree
and the 45-degree cell, repeated with one pitch, and the four input lines run the whole length as
shielded buses that each cell taps alike. Each trim bit drives its own units (one, two, four and
eight 1.15 by 1.14 um MIMs), each unit with its own 1 um lead and lag switches. The large cell
plates are joined in TopMetal2. Every port is labelled on metal in the top cell, and `on[k+4]`
is brought out beside `op[k]` over cell k, so that each buffer's pair stays local.

`make layout` writes `build/layout/interpolator.gds`, adds the EXTBlock and nSD markers that Magic
leaves off the rhigh bodies (`layout/rhigh_marks.py`), and extracts capacitance only with
`signoff extract` into `build/extracted/interpolator.spice`. Every bench that holds the
interpolator simulates that netlist, under signoff (the `layout` key in `signoff/noatak.toml`)
and by hand (`noatak/spice.py`); the schematic no longer carries wire estimates.
`signoff/interpolator.toml` judges the drawn block alone: DRC in the kit's KLayout deck, LVS in
netgen, and the row interpolator_spacing on `benches/interpolator_drawn.sp` (ideal quadrature
sources through 200 Ohm, each output loaded by one buffer input of about 17 fF).

| figure | value | run |
|---|---|---|
| size, area | 505.4 by 41.5 um, 20974 um2 | `signoff run signoff/interpolator.toml` |
| wiring capacitance | 963 fF | as above, extracted |
| LVS | 483 devices and 54 ports match | as above |
| spacing error at mid codes, tt / ss_hot / ff_cold | 0.269 / 0.602 / 0.150 degree (limit 1.0) | as above, extracted |
| load on each input line | 398 fF (249 fF on the bare schematic) | interpolator bench with eight buffers, tt, extracted |
| differential amplitude at the buffers | 0.170 V (0.185 V on the schematic with wire estimates) | as above |
| trim step, cells 0 and 1 over all codes | 0.55 to 0.78 degree per LSB (schematic 0.58 to 0.86) | `make bench B=interpolator_trim`, tt, extracted |

The wiring adds about 125 fF to each input line, 53 fF of it to ground from the 488 um buses and
their shields and 29 fF to the other lines, and the four lines agree within 1.5 fF. This extra
load lowers DIV2's swing at the interpolator and the buffers' input amplitude. Placing the cells
in two rows would halve the buses; it was not done.

The planted layout fault `lag_source_on_lead` (`tests/faults/interpolator_lag_on_lead.patch`)
drops every lag switch's source on the lead track, so that no trim unit can reach its cell's
lagging input. LVS catches it.

Kit traps met while drawing: a 1.14 by 1.14 um MIM breaks the 1.3 um2 minimum plate area
(MIM.f); the kit's arrayed `cap_cmim` fails Magic's MIM.e even before a GDS round trip, so the
large plates are single devices joined in TopMetal2; a 1.14 um MIM gets no Vmim cut unless
`cap_surround 0` is given; and at w = 0.3 um the nmos generator's vias break M1.b, M2.b and V1.b.
A lone kit MIM written to GDS and read back into Magic shows MIM.e errors there that the KLayout
deck does not report.

## Buffers and samplers

Each buffer (`cells/buffer.sp`) takes op[k] against op[k+4] on a PMOS pair (7/0.2 um, rppd
loads), which presents 16.9 fF a pin at tt, and couples one side through a 12 um MIM into one
inverter of four separate 1.25/2 um cells. That inverter takes its bias from the mean of the
output through a 96 um rhigh, five inversions on, so a slow loop holds the output duty at 50 %
and removes every threshold offset behind the coupling capacitor. The plan asks for a
self-biased coupled stage there; with the inverter biased from its own output the threshold
offsets of the DC-coupled chain reached the duty (44.8 to 59.9 % at ss_hot under mismatch,
doc/failures/buffer-dc-chain-offset.md). A DC-coupled chain of 2, 4 and 8 cells of 1/2 um and
five cells of 1.5/3 um drives the 50 fF load, every cell its own devices so that the kit's length
draw averages out.

The 6-bit delay trim (`dtrim[5:0]`, code 32 at reset, a higher code later) loads the node ahead of
the output stage with binary units. Each unit is an NMOS and a PMOS gate capacitor (0.26/0.3 um)
whose channels are switched to their own rails when the bit is set and held at the far rail when
it is clear, so the switches conduct on both edges at every corner and both output edges move
together. The buffer bench (`benches/buffer.sp`) runs one transient that steps through all 64
codes and reads every figure from 40 ns, after the duty loop has settled. Each code is held 3.75
ns, and 7.5 to 15 ns where many units switch at once (codes 0, 8, 16, 24, 32, 40, 48 and 56),
because a large switch disturbs the loop for several ns (doc/failures/buffer-bench-trim-settling.md);
each code is read on the last three cycles of its hold.

| figure (mid code 32, 50 fF) | tt | ss_hot | ff_cold | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | limit |
|---|---|---|---|---|---|---|
| low / high level, % of vdd | 0.02 / 99.98 | 0.11 / 99.86 | 0.01 / 99.99 | 0.09 / 99.85 | 0.03 / 99.97 | at most 10 / at least 90 |
| 20 to 80 % rise | 30.3 ps | 44.6 ps | 21.4 ps | 38.9 ps | 29.1 ps | at most 60 ps |
| delay, input crossing to output | 379 ps | 496 ps | 296 ps | 583 ps | 370 ps | |
| duty | 50.13 % | 50.06 % | 50.37 % | 50.17 % | 50.56 % | 50 plus or minus 1.5 % |
| trim range early / late of code 32 | 9.93 / 9.33 ps | 13.07 / 12.10 ps | 7.66 / 7.20 ps | 11.43 / 9.83 ps | 10.38 / 9.28 ps | at least 6 / 6 ps |
| largest / smallest trim step | 0.189 / 0.170 degree | 0.249 / 0.218 degree | 0.144 / 0.128 degree | 0.227 / 0.171 degree | 0.256 / 0.159 degree | at most 0.3 degree, monotonic |
| duty move over all 64 codes | 0.016 % | 0.040 % | 0.024 % | 0.029 % | 0.084 % | at most 0.5 % |
| power with the load | 1.40 mW | 1.17 mW | 1.67 mW | 1.06 mW | 1.33 mW | at most 1.5 mW at tt |
| input capacitance a pin | 16.8 fF | 14.8 fF | 18.7 fF | 16.5 fF | 16.7 fF | |

The three corners are from the CI run at 355ca20 (blocks bench, schematic), whose buffer bench takes steps of 3.125 ps (200 a cycle). The two crossings were run by hand before the input pair changed to 9/0.13 um
on the buffer bench with headers of their own, schematic: their levels, rise, delay, duty, power and
input capacitance on the bench before the longer holds, and their trim figures on the bench as it
stands (the ff, 1.14 V, 125 C trim figures are from the earlier bench, 3.75 ns holds). At ss, 1.14 V,
-40 C the bench's repeat with 30 % less input then found no output edge, so those figures were
read from its log. The input pair now switches there (see Crossings for the figures after the
change).

Under mismatch the deck `benches/buffer_mismatch.sp` drives a swapped pair from one input network,
as buffers k and k+4 see the interpolator, and prints buffer A's duty and the pair's delay
difference, |t_rise(B) - t_rise(A) - 312.5 ps|:

| corner (CI, five samples) | duty of buffer A | pair delay difference | limit |
|---|---|---|---|
| tt | 49.95 to 50.47 % | 1.85 ps | duty 48.5 to 51.5 %, difference at most 6 ps |
| ss_hot | 49.77 to 50.39 % | 3.00 ps | |
| ff_cold | 50.21 to 50.69 % | 1.44 ps | |

Each sampler (`cells/sampler.sp`) takes its data through two inverters, the first of which sets
the decision threshold (four 1 um NMOS and four 2 um PMOS, each its own device, about 2.9 mV of
threshold sigma). The ring clock is sensed by a sized inverter, and a second one clocks the
StrongARM latch (8 um tail, three 2 um input devices a side), which a hold switch keeps at its
decision while the data moves on. Its outputs reach the set-reset latch through inverters, so the
last decision cannot bias the next. The data pin is 26.6 fF and the clock pin 26.9 fF at tt, and
a sampler draws 148 uW at 1.6 GHz data.

A sampler's decision instant is measured on a transistor buffer's edges (`benches/sampler_timing.sp`;
`benches/sampler_eight.sp` holds eight samplers, each on its own buffer, for hand runs). Each test places the
ring-like clock (80 ps edges through 100 Ohm) at a planned offset from its own data edge, one
rising and one falling data edge a test, five data periods apart. The runner writes the clock
sources into `tests.spice` beside the deck, with the last run's operating point as a nodeset. A
pilot run finds the data edges; the nominal sampler is then found by a coarse run of 8 ps steps
and narrowing runs, and a sample starts from the nominal decision with a few tests within 2.5 ps
and narrows each bracket run by run to 0.25 ps or less. The instant is given as clock less data
at the d pin's vdd/2 crossing, so a negative figure takes data after the clock. The command bench
`sampler_mismatch` (`python -m noatak.sampler`) measures the sample's sampler and the corner's
nominal one and prints the larger move of its rising and falling instants (72 s of CPU at tt seed
1, against 257 s with the earlier sweeps). The decision is defined to about plus or minus 0.4 ps by
the measurement itself: the earlier sweeps moved by 0.35 ps between their 0.5 ps and 0.25 ps steps,
and by 0.75 ps with the clock source written as a PWL instead of a pulse.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| nominal decision, rising / falling data (CI) | -73.25 / -54.94 ps | -94.98 / -69.14 ps | -57.93 / -45.61 ps | |
| largest move under mismatch, five samples (CI) | 0.79, 2.04, 1.78, 1.07, 0.40 ps | 1.70, 1.36, 1.59, 0.81, 0.22 ps | 0.86, 1.19, 1.29, 0.46, 0.14 ps | at most 1.2 ps |
| clock to q, rising / falling q | 327 / 466 ps | 465 / 718 ps | 238 / 335 ps | |

The CI figures are from the run at 355ca20, whose buffers have the 9/0.13 um input pair (seven of
fifteen over 1.2 ps at 10f3e7f, with the earlier pair). Clock to q is from hand runs of the sampler
bench (schematic). Six of the fifteen samples move by more than 1.2 ps; the earlier sweeps read six at 9708f87, with the samples' figures differing
by up to 0.6 ps between the two measurements, about what the measurement itself resolves. The move under
mismatch misses its row after four recorded attempts: its sigma is 0.8 to 1.4 ps against the
plan's 0.4 ps. The rising and falling instants of a sample mostly move together, which points at
the latch, tail, precharge and output devices rather than the threshold inverters, because the
latch stays undecided near mid-supply for about 200 ps while the data moves on
(doc/failures/sampler-timing-offset.md). A track-and-hold front end, whose switch fixes the
instant and whose latch then resolves the held level, did worse on the same fifteen samples (up to
2.21, 2.79 and 1.54 ps at tt, ss_hot and ff_cold, ten samples over 1.2 ps), with the data inverter
and switch taking the largest share (doc/failures/sampler-track-and-hold.md); the cell was left as
it was.

## Phase spacing

`make spacing SEED=1 CORNER=tt` (the signoff bench `spacing`, five samples at each corner) runs
DIV2, DIV16 on the I outputs, the extracted interpolator and eight buffers, each into 50 fF, on
transistors under mismatch (`benches/phase_path.sp`). DIV2 is driven at 3.2 GHz with the swing and
common mode of `benches/spacing_tank.sp` at the corner, through 123 Ohm a side, the coil's loss as
a parallel resistance. The decks are plain ngspice decks whose `.param` lines carry the codes and
the tank figures; `noatak/spacing.py` fills them and runs them. A run holds its first codes for
64 cycles (40 ns) while the buffers' duty loops settle, then reads four cycles. Runs take 50 time
steps a phase cycle at tt and ss and 75 at ff, where the buffers' 21 ps edges made single edges
jump by up to 0.14 degree at 50 (doc/failures/spacing-ff-cold-drift.md). Delay codes changed
within a run are read five cycles later. Capacitor codes change only at the start of a run,
because a capacitor step disturbs the outputs for ten cycles or more and for longer at ss_hot
(doc/failures/spacing-coupled-stage-settling.md). The first runs start from the operating point,
with every node guessed from the operating point at mid codes (below 27 C from a DC sweep of
temperature from 27 C, as the loop bench does), because at some codes and samples no stepping
method found it (doc/failures/spacing-ff-cold-operating-point.md). The calibration rounds run on
from the last point of the run before (every node voltage held for the operating point, the
tank's sources resumed at the same phase), as the plant runs on in silicon while the calibration
moves its codes. A round reads after 64 cycles where a capacitor code moved and after twelve where
only delay codes did. At tt sample 3 a run resumed at the same codes read the eight positions
within 0.1 degree of a run that went on without a stop (hand run, schematic buffers).

A first run at mid codes (capacitor codes 8, delay codes 32) gives the untrimmed spacings and
duties and then moves every delay code by 16; a second run beside it moves every capacitor code
by 2. From these the plant that the calibration acts on is the transistor plant, linearised
about mid codes, each edge with its own steps. The model's copy of `trim_lms` then calibrates on
counts that `noatak.counts` makes from these edges, with the ring's frequency and dither step from
`benches/spacing_ring.sp` and the samplers' decision instants at the same corner and sample. As the
silicon loop does, the bench runs the transistors at the chosen codes; where any position,
referred to the mean of all eight, differs from the model's prediction by more than 0.2 degree,
the plant is linearised again about those codes and the calibration resumes from them, for three
rounds at the most. The plant about the chosen codes takes the transistors' edges there and keeps
the steps read about mid codes, because steps read again about codes far from mid crossed the
capacitor array's carries and misled the coarse step (doc/failures/spacing-trimmed-ss-hot-rounds.md).
The trimmed figures come from the last transistor run, and the bench fails unless calibration
reports done.

Each of the eight samplers has its own instants, from `noatak.sampler.lane_offsets`: each sampler
and its buffer at mid code alone in the one-sampler deck, under a seed of its own (the sample's seed
times eight plus the lane), guided by the corner's nominal sampler. By hand at tt seed 1 (schematic)
the lanes took 396 s of CPU, 71 s of it on the nominal sampler, where the eight-sampler deck took
630 s (76 s): in one deck every lane runs the tests that the widest bracket needs, at the time step
that all eight need. The lanes' mean instant, -73.33 ps on rising and -55.21 ps on falling data, lies
within 0.3 ps of the nominal sampler's (-73.25 and -54.94 ps); the eight-sampler deck's mean lay 1.14
ps from it on rising data (-72.11 ps), a shift common to all eight that the spacing does not see. The cocotb case
`test_trim_lms_recorded` runs the counts recorded from tt sample 1
(`tests/cases/spacing_counts_tt_seed1.json`, generated by `python -m noatak.spacing --corner tt
--seed 1 --record ...`) through `rtl/trim_lms.sv` and gets the model's codes pass by pass.

| corner (CI at d4622ce, five samples, extracted interpolator) | untrimmed error | duty untrimmed | trimmed rising-edge error | trimmed falling-edge error | duty trimmed | rounds |
|---|---|---|---|---|---|---|
| tt | 0.94 to 4.16 degree | 49.29 to 50.49 % | 0.82, 1.22, 1.48, 1.44, 0.80 degree | 1.51 to 2.02 degree | 49.53 to 50.51 % | 2, 3, 2, 3, 2 |
| ss_hot | 2.84 to 4.66 degree | 49.54 to 50.94 % | 1.44, 2.51, 2.31, 1.67, 1.05 degree | 1.81 to 3.10 degree | 49.33 to 50.56 % | 3, 3, 2, 3, 2 |
| ff_cold | 1.42 to 3.43 degree | 49.54 to 50.68 % | 0.62, 0.82, 1.42, 1.28, 0.69 degree | 1.07 to 2.51 degree | 49.79 to 50.75 % | 2, 2, 2, 3, 2 |
| limit | at most 4 degree (stretch) | 47 to 53 % | at most 2.5 degree | | 47 to 53 % | at most 3 |

Every sample that finished reported calibration done, and the model's spacing error at the final
codes is within a few tenths of a degree of the transistors'. The trimmed error is now set by the
samplers: calibration places the positions that the monitor reads, so a sampler that decides
early or late moves its phase the other way, and adjacent samplers differ by up to 4 ps (2.3
degrees) at ss_hot. In CI at d4622ce ss_hot sample 2 misses the row by 0.015 degree and sample 3
lies at 2.31 degrees; with the eight samplers in one deck, CI at 355ca20 read 0.35 to 2.09, 1.03 to
2.57 and 0.51 to 1.33 degrees at tt, ss_hot and ff_cold, with ss_hot sample 4 0.07 degree over (at
10f3e7f, before the buffer's input pair changed, ss_hot sample 2 missed by 0.02 degree). The aim of
2.0 degrees at the worst sample is not met (doc/failures/spacing-trimmed-sampler-skew.md).
The rounds themselves now converge: ss_hot sample 1,
which ended at 6.66 degrees in the CI run at 9708f87 with one sampler's instants for all eight,
took three rounds to 1.15 degrees. A whole sample took 910 to 1250 s of CPU in that CI run (990 to
1170 s at ff_cold), of which the eight samplers' instants took 357 to 547 s. In CI at d4622ce, on a
slower machine, a sample took 1204 to 2062 s, of which the eight samplers, each in a deck of its
own, took 441 to 550 s with the nominal sampler (688 to 886 s in one deck in CI at 6af72d9).

In the CI runs at 2ec55f3 and a9b5bee ff_cold samples stopped on the bench's 0.1 degree drift
check. The cause was the time step, not the buffers' duty loops, which is why a longer hold did
not help. With 75 steps a cycle at ff the five ff_cold samples all finish, drifting by at most
0.04 degree. In the run at 2ec55f3 tt sample 2 stopped too, when one sampler's reads did not
bracket its decision, and the search now widens its span on both sides there. The falling-edge
error stays between 1.07 and 3.10 degrees after the trim (CI at d4622ce), since the delay trim
moves both edges and the eight duties differ by up to 1.3 %.

## Jitter estimate

Jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices
are silent in a transient. The reference is an ideal source, and its noise is excluded.

- The oscillator's impulse sensitivity comes from one transient at the band and vctrl where the
  loop settles (trap, 200 steps a 3.2 GHz cycle): 32 kicks of 5 fC on the tank and 16 on the
  tail node, about eight cycles apart, read against an unkicked run; a check at 10 fC stays
  within 1.2 % of linear (`benches/vco_isf.sp`).
- The oscillator's device noise comes from `.noise` with the oscillator held at 16 phases of its
  cycle by DC sources, the bias block feeding the tail mirror (`benches/vco_noise.sp`), and the
  two are combined as in the linear time-variant theory (Hajimiri and Lee, "A general theory of
  phase noise in electrical oscillators").
- The pump's noise is `.noise` with both sources on at the locked vctrl, scaled by the reset
  pulse's share of the reference period, and R1's comes from the filter alone
  (`benches/pump_noise.sp`).
- DIV2, DIV16's CML-to-CMOS stage and the buffer give noise over slope at their crossings
  (`benches/edge_slope.sp`, `benches/edge_noise.sp`).

`noatak/jitter.py` shapes the oscillator and R1 by 1/(1 + G), the pump and DIV16 by the
closed-loop gain, adds DIV2 and the buffer directly, divides to 1.6 GHz and integrates 10 kHz to
40 MHz. The `blocks` bench prints `jitter_rms_ps` at every corner. `doc/phase_noise_tt.png`
shows the sources at tt (`python -m noatak.jitter --plot doc/phase_noise_tt.png --corner tt`).

| corner | jitter, rms | oscillator | pump | R1 | dividers and buffer | run |
|---|---|---|---|---|---|---|
| tt | 0.71 ps | 0.59 ps | 0.37 ps | 0.085 ps | 0.11 ps | CI, blocks bench, estimate |
| ss_hot | 0.87 ps | 0.70 ps | 0.48 ps | 0.12 ps | 0.15 ps | as above |
| ff_cold | 0.48 ps | 0.35 ps | 0.31 ps | 0.069 ps | 0.095 ps | as above |

The free-running oscillator reads -99.0 dBc/Hz at 1 MHz and -129.1 dBc/Hz at 10 MHz at tt
(3.2 GHz). Its share is over the plan's 0.35 ps at tt and ss_hot: the bias block's and the
tail's noise reach the tank through the tail current's frequency pushing, and the 0.6 pF on the
tail mirror's gate filters only near 100 MHz. The estimate leaves out DIV2's core latches, the
interpolator's trim switches, the PFD's own delay noise and the centre-tap resistor.

## CI time

CI at d4622ce took 7253 s (121 minutes) of wall time, over the project CI's limit of 7200 s: 108
minutes for the specification's rows, whose runs sign-off starts in row order eight at a time, then
11 minutes for the three planted faults, which sign-off runs only after the rows. The locked limits
list the logic and flow rows first, so the flow starts at once. The table gives each bench's CPU
minutes from its run folders (`make cputime RUN=<folder>`), 886 minutes in all. The command
benches print their own CPU. The buffer_mismatch and vctrl_window decks run ngspice on one
thread, so sign-off's start and end marks bound their CPU from above.

| bench | runs | CPU minutes (tt, ss_hot, ff_cold) | wall minutes, summed over runs |
|---|---|---|---|
| spacing | 15 | 110.8, 119.7, 143.6 | 401.1 |
| loop | 3 | 50.9, 45.1, 55.5 | 189.2 |
| blocks (eight decks at once) | 3 | 39.0, 38.6, 40.5 | 73.3 |
| flow (four threads) | 1 | 103.3 | 74.1 |
| buffer_mismatch | 15 | 18.3, 12.0, 12.5 | 42.8 |
| sampler_mismatch | 15 | 13.9, 15.2, 12.3 | 41.6 |
| model (tt) | 1 | 19.4 | 12.5 |
| logic | 1 | 6.1 | 20.1 |
| vctrl_window | 3 | 0.7, 0.6, 0.7 | 2.0 |
| fault: loop filter capacitors (model, tt) | 1 | 19.8 | 10.7 |
| fault: window divider (vctrl_window) | 3 | 2.5 | 2.5 |
| fault: trim_lms fine step (logic) | 1 | 4.5 | 4.7 |

The rows are bound by the machine's throughput: their runs summed 857 minutes of wall time, which 8
cores give in 107. CI at 6af72d9, the commit before, did not finish within the project CI's 7200 s
and took 7832 s here, with 964 minutes of CPU (doc/failures/ci-time-limit.md). Since then each of
the spacing bench's eight samplers runs in a deck of its own, and the bench took 374 minutes of CPU
against 430 (by hand at tt seed 1 the eight took 396 s against the shared deck's 630 s); and the
flow's waiting OpenMP threads sleep, it runs on four threads at placement density 0.50, and it took
103.3 minutes against 131.8 (global placement 78 s of CPU against 758 s, detailed routing 87
minutes against 101). The machine ran as slowly as for CI at 6af72d9:
blocks took 39.0 minutes of CPU at tt against 38.0 then and 19.4 in CI at 6568583, which took 59
minutes and 440 minutes of CPU in all. On 2026-12-24 the sampler_mismatch bench at tt seed 1 took
100 s of CPU alone and 136 s on average with eight or sixteen copies at once, so a full machine
costs each run about 1.4 times its CPU alone, and more runs than cores cost nothing more.

The planted loop filter fault ran last in CI at d4622ce, for 10.7 minutes on an otherwise idle
machine: 251 s of it in the model's lock sweep on one core, and the sixteen noise decks of the
oscillator's phases one after another. Since 47c57f0 the sweep runs its references on eight
processes and the noise decks run eight at a time. By hand on 2026-12-24 the sweep with the
fault's capacitors took 39 s on eight processes against 212 s on one, with the same 522 results,
and the model bench at tt, clean and with the fault, and the blocks bench at tt printed the same
figures as in CI at d4622ce. `signoff run signoff/noatak.toml --only faults` on a clean clone of
a40fec3, stopped once the three faulted runs had ended, ran the faulted model bench in 7.7
minutes beside its own clean reference runs, with the same figures (jitter 16.29 ps, no lock), and
the trim_lms fault's 18 failed cases in 5.0. The whole of CI was not run on 47c57f0 or after, so
its time is not known.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the
project; the fault is caught when the row it names fails in that copy and holds in the project.

| fault | slip | row that must fail | figures in the faulted copy (hand runs) |
|---|---|---|---|
| `interpolator_lag_on_lead` | every lag switch's source via dropped on the lead track | the interpolator's LVS (`signoff/interpolator.toml`) | caught in CI |
| `loop_filter_capacitors_swapped` | the loop filter's 60 pF and 1 pF capacitors on each other's nodes | model_jitter | the filter bench fits C1 0.93 pF and C2 60.1 pF; jitter 16.29 ps at tt on the model bench against 1.5 ps, and 16.3, 19.2 and 5.6 ps at tt, ss_hot and ff_cold on the blocks bench (schematic) |
| `vctrl_window_divider_swapped` | the window divider's bottom and middle resistors exchanged | window_low_threshold | low trip 0.663, 0.626 and 0.699 V against 0.22 to 0.28 V (vctrl_window bench, schematic) |
| `trim_lms_fine_step_reversed` | the calibration's fine step moves each delay code the wrong way | logic_trim_cases | 18 failed trim_lms cases under the two simulators (logic bench) |

The loop filter fault was first aimed at the lock time. The model prints an infinite lock time
for that loop, because it never locks, and the sign-off reads that as no figure rather than as a
figure past its limit, so the fault names the jitter row. A milder slip of the filter (R1 from
0.1 to 3 times, C1 a quarter, C2 four times) or of the pump current (a quarter to a half) keeps
the model's lock time between 13.5 and 14.7 us, because the band search sets it.

The fault's row, model_jitter, reads the same noise estimate as the jitter row from the model
bench, which runs only the decks the model's fit takes and the noise decks (8.4 minutes of CPU at
tt against 17 for the whole blocks bench). In the hand runs of both at tt that it was built with,
every figure it prints equals the blocks bench's. Sign-off reruns a fault's row in the faulted copy after the
rows, so the fault now costs one short run at tt instead of the blocks bench at three corners.

## Crossings

`make crossings` runs each leaf block's shortest deck once at four crossings outside the
specification's three corners, two runs at a time, and judges it by every row that holds at all
corners (so at a crossing too) and by the deck's own working flags. The crossings are ss at
1.14 V and -40 C with the passives at wcs (`ss_cold`), ff at 1.14 V and 125 C at bcs
(`ff_hot_low`), and the passives against the transistors: ss at bcs (`ss_passives_bcs`) and ff at
wcs (`ff_passives_wcs`), both at 1.2 V and 27 C. The table is written to `build/crossings/table.md`;
`python -m noatak.crossings --table` prints it again from the recorded runs.

The run below was made from a clean clone, at 50c1bb5 for most blocks. Three blocks failed there
and were mended, then run again at the commit the table names:

- The ring gave no figure at `ss_cold` and a 14 % dither step at `ss_passives_bcs`, because its
  nmos bias line settled through a pass switch with less than a threshold of drive, for up to
  1.5 us. It also drew 1.15 uW disabled at `ff_hot_low` against the deck's 1 uW. The bias line is
  now the diode node itself, held off while disabled, and the reference resistor is rppd
  (`doc/failures/ring-crossings.md`).
- The buffer's repeat with 30 % less input found no output edge at `ss_cold`, where the
  inverters after the coupled inverter have a gain of about 1.8 at 1.6 GHz. The input pair is now
  9/0.13 um, which raises the first stage's gain there from 1.88 to 2.58
  (`doc/failures/buffer-low-amplitude-ss-cold.md`). The repeat then toggles down to 0.064 V of
  source amplitude and fails at 0.060 V, about 10 % below the repeat's 0.069 V.
- The pump bench found no operating point at `ss_cold`. The cause is the PFD beside the pumps:
  its flops' dynamic nodes have no DC driver, and at that corner only leakage near the gmin level
  holds them. The pump bench now powers the PFD up after its DC analyses and holds the third pump
  idle until 3 ns (`doc/failures/charge_pump-ss-cold-operating-point.md`). The PFD itself is
  unchanged and on the pending list.

| block | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | cells at |
|---|---|---|---|---|---|
| bias | pass, startup 0.05 us | pass, startup 1.15 us | pass, startup 0.17 us | pass, startup 0.09 us | 50c1bb5 |
| buffer | pass, duty 50.14 %, rise 38.2 ps | pass, 50.44 %, 29.2 ps | pass, 49.88 %, 33.8 ps | pass, 50.01 %, 26.8 ps | 5e8a47f |
| charge_pump | ran (no row), mismatch 1.99 % | ran, 1.44 % | ran, 1.30 % | ran, 0.83 % | df0db52 |
| div16 | pass, release to fb 1.84 ns | pass, 1.59 ns | pass, 1.75 ns | pass, 1.55 ns | 50c1bb5 |
| div2 | pass, quadrature -0.31 degree | pass, -0.09 degree | pass, -0.18 degree | pass, -0.39 degree | 50c1bb5 |
| interpolator | ran (no row), spacing 0.57 degree | ran, 0.35 degree | ran, 0.21 degree | ran, 0.28 degree | 50c1bb5 |
| loop_filter | ran (no row), R1 14.7 kOhm, C1 66.1 pF | ran, 12.4 kOhm, 54.1 pF | ran, 12.1 kOhm, 54.1 pF | ran, 14.8 kOhm, 66.1 pF | 50c1bb5 |
| pfd | pass, reset pulse 319 ps | pass, 216 ps | pass, 280 ps | pass, 193 ps | 50c1bb5 |
| ring | pass, 68.6 MHz | pass, 103.6 MHz | pass, 91.4 MHz | pass, 92.3 MHz | 69d9eff |
| sampler | pass, clock to q 695 ps | pass, 415 ps | pass, 586 ps | pass, 384 ps | 50c1bb5 |
| vco | pass, 2.77 to 3.40 GHz, overlap 21.5 % | pass, 3.01 to 3.63 GHz, 32.6 % | pass, 3.03 to 3.68 GHz, 33.2 % | pass, 2.75 to 3.37 GHz, 28.0 % | 50c1bb5 |
| vctrl_window | pass, 0.231 / 0.888 V | pass, 0.228 / 0.896 V | pass, 0.243 / 0.935 V | pass, 0.240 / 0.937 V | 50c1bb5 |

All 48 runs ended: 36 pass, and 12 ran with no row that holds at every corner (the pump, the
interpolator and the loop filter, whose rows are the loop's and the spacing's). The runs took
between 0.1 s and 195 s of CPU each, 50 minutes in all. The PFD's reset pulse of 319 ps at
`ss_cold` is outside the plan's 150 to 250 ps, as at ss_hot (pending, `pfd_corners`).

## Deviations from the specification

- The varactor is an inversion-mode `sg13_lv_nmos` with `rfmode=1` (gate on the tank, source and
  drain on vctrl), not an accumulation-mode MOS varactor. The kit's accumulation varicap
  (`sg13_hv_svaricap`) stops a transient above 50 C, and the specification's temperature range
  reaches 125 C.
- The oscillator has a fourth supply-side port, `ct`, for the coil's centre tap, which is fed from
  vdd through a 40 Ohm rppd so that the tank sits near 1.0 V and keeps every lv device under 1.6 V.
  The coil stays outside the cell, in `models/coil.sp`.
- The bias block has outputs for the pump, the oscillator, DIV2 and DIV16. The buffers and
  vctrl_window bias themselves from the supply through kit resistors.
- The pump's 2-bit scale gives 200, 250, 300 and 350 uA (code 2 is the nominal 300 uA), from the
  bias block's 50 uA; the bias block gives 44 uA at ss_hot and 57 uA at ff_cold.
- The vctrl_window thresholds are fractions of the supply (0.2 and 0.78 of vdd), not fixed
  voltages, because the pump's compliance follows the supply.
- The reference is an ideal source with a 50 Ohm source resistance in every bench.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file; `pll_core.sp` is the parent of the loop, interpolator and buffers |
| `models/coil.sp` | the centre-tapped coil as a pi model |
| `benches/` | one ngspice deck a block, the loop deck, and the behavioural models of the swap record and the profile |
| `rtl/`, `tb/` | the control logic, its cocotb bench and reset test, and the lock detector's co-simulation build |
| `noatak/` | bench runner, measurements, loop model, count generator, calibration model, loop, block and logic scripts |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the interpolator's Magic script, its GDS marker script and the script that renders its picture |
| `doc/` | the design review table, the register map, the failure notes and the plots |
