# noatak-clock

noatak-clock is integer-N clock generator IP for the PHY of a wide stacked-memory interface, in
IHP SG13G2 at 1.2 V. A 3.2 GHz LC oscillator is locked to a 100 MHz reference (N = 32) and divided
to quadrature at 1.6 GHz. A capacitive interpolator turns the four quadrature phases into the
eight 45-degree phases that the DQ serializers need, and CML-to-CMOS buffers drive them. An on-chip
monitor (a free-running ring near 90 MHz clocking StrongARM samplers) will measure the spacing and
duty cycle, and a trim loop in the logic will correct the spacing.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and
capacitors, simulated in ngspice 45 with junction areas and estimated wire loads. The lock detector
is SystemVerilog, co-simulated in the loop through `d_cosim` with Verilator.

```
 ref 100 MHz ─►┌─────┐ up/dn ┌──────┐ vctrl ┌────────────┐ 3.2 GHz ┌──────┐ I,Q 1.6 GHz ┌──────────────┐   ┌──────────┐
               │ PFD ├──────►│  CP  ├───┬──►│ VCO (LC)   ├────────►│ DIV2 ├────────────►│ INTERPOLATOR ├──►│ BUFFER×8 ├─► ph[7:0]
          ┌───►└──┬──┘       └──────┘  LF   │ band[3:0]  │         │ CML  │             │ 8 cells,     │   │ CML→CMOS │   (50 fF each)
          │ fb    │ phase_err               └────────────┘         └──┬───┘             │ trim 8×4 bit │   └────┬─────┘
          │       ▼                                                   │ I             └──────────────┘        │ ph[7:0]
          │  lock_detect (RTL)    ┌──────────────────────┐            │                                 ┌─────▼──────┐  ┌──────┐
          └───────────────────────┤ DIV16: CML ÷2, TSPC ÷8├◄───────────┘                                 │ SAMPLER×8  │◄─┤ RING │
                                  └──────────────────────┘                                              └────────────┘  └──────┘
 BIAS (bandgap, V_BG over rppd) ─► CP, VCO tail, DIV2, DIV16
```

## Commands

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the closed loop at one corner (the two runs described under Loop) and its figures |
| `make test` | the pytest cases, then `signoff run signoff/noatak.toml` on every configuration |
| `make blocks CORNER=tt` | every block bench at one corner, and the figures drawn from them |
| `make bench B=vco CORNER=tt` | one block bench |

Both README commands set themselves up on a fresh machine: the Makefile makes the pinned Python
environment (`requirements.txt`) in `.venv` and builds the lock detector's co-simulation library
with `tb/build_cosim.sh`. They need ngspice 45, Verilator, g++ and the IHP SG13G2 PDK under
`$PDK_ROOT`.

The project needs the `signoff` command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Results

Each figure names its run. "Schematic" means the hand-written netlists with junction areas and
estimated wire loads. No layout is drawn yet, so no figure is from an extraction, and no figure is
from the loop model, which is not built yet.

| figure | value | limit or target | run |
|---|---|---|---|
| lock held at the end of the settling run (tt) | 139 cycles | at least 32 | `make loop CORNER=tt`, settling run, schematic with the oscillator and dividers behavioural |
| lock held at the end of the settling run (ss_hot, ff_cold) | 112 cycles; ff_cold has no operating point yet | at least 32 | loop bench of `make test` at ss_hot and ff_cold, settling run, schematic as above |
| oscillator cycles in each feedback period on transistors (tt) | 32 in every period | 32 | `make loop CORNER=tt`, check run, schematic |
| pump corrections on transistors (tt) | right sign in all 4 cycles with 100 ps or more of error; 0.2 ns late feedback raised vctrl by 37 mV at once | right sign | `make loop CORNER=tt`, check run, schematic |
| oscillator lowest / highest frequency (tt) | 2.880 / 3.515 GHz | at most 3.12 / at least 3.28 GHz | oscillator bench at tt, schematic |
| oscillator lowest / highest frequency (ss_hot) | 2.763 / 3.389 GHz | as above | oscillator bench at ss_hot, schematic |
| oscillator lowest / highest frequency (ff_cold) | 3.009 / 3.640 GHz | as above | oscillator bench at ff_cold, schematic |
| least band overlap (tt, ss_hot, ff_cold) | 31.7, 24.3, 32.2 % | at least 20 % | oscillator bench, schematic |
| Kvco per band (tt) | 96 to 129 MHz/V | 60 to 140 MHz/V | oscillator bench at tt, schematic |
| largest voltage across an lv device (tt, ss_hot, ff_cold) | 1.40, 1.29, 1.50 V | at most 1.6 V (DR5) | oscillator bench, schematic |
| DIV2 quadrature error (tt) | -0.31 degree | below 1 degree | DIV2 bench at tt, schematic |
| DIV2 10 to 90 % edge (tt) | 207 ps | at least 120 ps (DR11) | DIV2 bench at tt, schematic |
| DIV2 load on I and on Q from DIV16 and its dummy (tt) | 24.30 / 24.39 fF | equal (DR6) | DIV2 bench at tt, schematic |
| interpolator phase spacing error, code 8 (tt) | 0.013 degree | | interpolator bench at tt, schematic |
| interpolator amplitude ratio, largest over smallest (tt) | 1.006 | near 1 (DR10) | interpolator bench at tt, schematic |
| trim step, pure cell 0 / 45-degree cell 1 (tt) | 0.65 to 0.66 / 0.59 to 0.87 degree, monotonic | 0.65 to 0.7 degree (DR9) | interpolator bench at tt, schematic |
| buffer duty (tt, ss_hot, ff_cold) | 50.0, 49.8, 50.7 % | 50 plus or minus 1.5 % | buffer bench, schematic |
| PFD reset pulse (tt) | 232 ps | 150 to 250 ps | PFD bench at tt, schematic |
| phase_err with feedback 3 ns late / 3 ns early / 0.5 ns late (tt) | 1 / 1 / 0 | 1 / 1 / 0 (DR2, R2-1) | PFD bench at tt, schematic |
| pump UP/DN mismatch over vctrl 0.3 to 0.9 V (tt) | 0.42 % | within 3 % | charge pump bench at tt, schematic |
| bias output current, V_BG (tt) | 50.3 uA, 0.669 V | 50 uA | bias bench at tt, schematic |
| bias start-up at ss_hot (1.14 V, 125 C) | starts in 0.52 us | starts | bias bench at ss_hot, schematic |
| ring frequency and dither step (tt) | 89.7 MHz, 3.1 % | about 90 MHz, 2 to 5 % | ring bench at tt, schematic |
| sampler decision point and clock to q (tt) | decides with its clock edge 37.5 ps ahead of the data crossing; 314 ps | resolves | sampler bench at tt, schematic |
| power of the whole IP (tt) | 20.1 mW | at most 45 mW | `make blocks CORNER=tt`, sum of the block benches (schematic) plus 1.0 mW budgeted for the logic, which is not built |
| loop CPU time (tt) | 41 minutes (settling run with 50 ps steps, then the check run) | | loop bench of `make test` at tt, with eight other simulations on the machine |

## Loop

`make loop CORNER=tt` starts the loop from a preset band and control voltage with a reference
phase error of 0.2 ns, and steps the reference frequency by 0.25% at 1 us. The band and the start
voltage come from two short runs of the oscillator with DIV2 as its load at the corner. A 20 ns
pre-run finds the phase of the first settled feedback edge, and the reference is then placed 0.2 ns
ahead of it. `lock_held_cycles` counts the reference cycles at the end of the run in which the lock
detector's output is asserted and the phase error is within 50 ps.

The whole loop on transistors takes far longer than 30 minutes a corner (3.8 s of CPU for each
simulated ns at tt in a 30 ns probe, so about 3 hours for 3 us), so the
specification's two-run substitute serves in its place:

- The settling run (3 us, steps of at most 50 ps) has the PFD, charge pump, loop filter, bias and
  lock detector on transistors, and the oscillator and both dividers as one behavioural phase
  model, fitted at the corner to the oscillator's frequency against vctrl in the preset band. It
  gives `lock_held_cycles`.
- The check run has every block on transistors, started in lock with the 0.2 ns phase error, for
  10 reference cycles at steps of at most 6.25 ps. It gives the oscillator cycles in each feedback
  period (`check_divide_min`, `check_divide_max`) and whether every pump pulse in a cycle with at
  least 100 ps of error moves vctrl the way that shrinks the error (`check_correction_ok`). Smaller
  errors are not judged, because the pump's own offset and ripple decide their sign.

In the check run at tt the oscillator ran 9 MHz above the fitted start value, so the feedback
drifted early by about 28 ps a cycle while the pump pulled it back. The settling run at tt shows a
static phase error of -25 ps before the frequency step and -9 ps at the end, within the 50 ps
window. Its cause was not isolated. The pump's leakage into vctrl (147 nA at 0.3 V in the pump
bench) accounts for about 5 ps of it.

The run lasts 3 us instead of 2 us because the frequency step leaves a tail that decays with
R1·C1 = 0.82 us (see `doc/failures/loop-frequency-step-tail.md`).

### Closing the loop block by block

The loop was first closed on behavioural models of every block but the filter and interpolator,
and the blocks were then put on transistors one at a time. Each row is a 3 us run at tt with the
0.2 ns phase step and the frequency step at 1 us. The behavioural models are in
`benches/swap/behavioural.sp` and serve only these runs (`python -m noatak.loop --swap ...`).

| step | blocks on transistors | behavioural | result at the end of 3 us | CPU time |
|---|---|---|---|---|
| 1 | filter, interpolator | PFD, pump, bias, oscillator, DIV2, DIV16 | locked, 108 cycles held, -16 ps error at the end | 51 min |
| 2 | as 1, and the PFD | pump, bias, oscillator, DIV2, DIV16 | unfinished: the 3 us run was stopped after 60 minutes by a time limit in the bench runner, since removed | over 60 min |
| 3 | as 2, and the pump | bias, oscillator, DIV2, DIV16 | unfinished, as step 2 | over 60 min |
| 4 | PFD, pump, filter, bias (the settling run) | oscillator and dividers as one fitted phase model; interpolator idle | locked, 139 cycles held, -9 ps error at the end | 11 min (50 ps steps) |
| 5 | every block | none | 10-cycle check run: 32 oscillator cycles in each feedback period, corrections of the right sign | about 15 min |
| 6 | every block, 1.8 us phase step only | none | stopped after about 55 minutes of CPU, unfinished, to free the machine for CI | |

In step 1 the behavioural DIV16 gave a feedback edge at 0.18 ns, before the first reference edge,
so the pump pulled vctrl down for 10 ns and the peak phase error reached 1.2 ns before the loop
recovered. The settling model starts its feedback edges at 4.8 ns to avoid this.

## Deviations from the specification

- The varactor is an inversion-mode `sg13_lv_nmos` with `rfmode=1` (gate on the tank, source and
  drain on vctrl), not an accumulation-mode MOS varactor. The kit's accumulation varicap
  (`sg13_hv_svaricap`) stops a transient above 50 C, and the specification's temperature range
  reaches 125 C.
- The oscillator has a fourth supply-side port, `ct`, for the coil's centre tap, which is fed from
  vdd through a 40 Ohm rppd so that the tank sits near 1.0 V and keeps every lv device under 1.6 V.
  The coil stays outside the cell, in `models/coil.sp`.
- The bias block has outputs for the pump, the oscillator, DIV2 and DIV16. The buffers are
  self-biased and need none.
- The pump's 2-bit scale gives 200, 250, 300 and 350 uA (code 2 is the nominal 300 uA).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file; `pll_core.sp` is the parent of the loop, interpolator and buffers |
| `models/coil.sp` | the centre-tapped coil as a pi model |
| `benches/` | one ngspice deck a block, the loop deck, and the swap models |
| `rtl/`, `tb/` | the lock detector and its co-simulation build |
| `noatak/` | bench runner, measurements, loop and block scripts, with pytest cases in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the failure notes |
