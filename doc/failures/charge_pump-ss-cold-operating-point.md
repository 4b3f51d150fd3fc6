# Pump bench operating point at ss, 1.14 V, -40 C

## What failed
At ss, 1.14 V, -40 C with the passives at wcs (design review finding DR38), the first operating point of the pump bench failed. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, every node read nan, and the transient operating point named ibias1 or an internal node of pump 1's code decode as the trouble node. One such failure took 34 to 84 s in these runs. The deck solves a fresh operating point for every DC sweep and every op after the first, so the run went on for about an hour.

## Cause
The cause is the PFD's flops. The pump has only one operating point there. The following checks were made at that corner:

- Each of the three pumps solves on its own. So do pump 3 and its PFD together.
- The replica loop, opened at vbp and swept from 0 to 1.14 V, and the dump loop, opened at the buffer's input and swept at supplies of 0.4 to 1.14 V, each cross once.
- Sweeping the pump's supply up and down gives the same solution to within 0.3 mV.
- A DC temperature sweep of the whole bench from 27 C to -40 C reaches -40 C. There, pump 1 sits on the same point as a fresh op of pump 1 alone (vbp 0.518 V, dump 0.577 V).

The op fails only when the PFD shares the deck with another pump. Dynamic gmin stepping then stalls at a shunt of about 2.5e-11 S. With a shunt of 3e-11 S, pump 1 is within 3 mV of its true solution on every node, but the PFD sits between states with upfast at 0.58 V. A fresh op of the PFD with pump 3 gives up and dn low. The temperature sweep gives up high.

With both clocks low, node y of a flop whose output is low has no driver. With the clock high, node x has none. Both nodes hold their level only by leakage. At ss and -40 C that leakage is close to the gmin level, so the DC state of the PFD is not defined and the solver stalls between its states.

The same fault made the bench's net charge depend on what ran before the transient. At ss_hot, the transient started with up3 at 1.14 V and pump 3's dump node at 0.019 V, which was still 0.536 V at 25 ns. The 12.9 fC figure was that recovery, not the pump.

## Fix
The pump itself is unchanged, and the bench was mended. The PFD's supply is held at 0 V in the DC analyses and at the start of the transient, and it rises between 1 and 2 ns. Until 3 ns, switches hold pump 3 with both sources on dump, exactly as in its idle state, and then they hand its inputs to the PFD, 2 ns before the first clock edges. A static keeper on the flop's y node would give the PFD a single DC state at each clock level, but that belongs to the PFD and was not changed here.

After the fix, the bench at ss_cold ends with its figures in 55 s. None of its operating points needs more than dynamic gmin stepping. Every current, idle current, power, preset and mismatch figure is unchanged at tt, ss_hot and ff_cold to the six printed digits, except one idle current at tt (10.4884 to 10.4883 nA). The static-error bench at tt gives 2.279 ps and 4.719 uV/ps both before and after.

| corner | cp_power_mw | cp_preset_v | cp_icp_code2_ua | cp_mismatch_max_pct | cp_net_charge_fc before | cp_net_charge_fc after |
|---|---|---|---|---|---|---|
| tt | 0.532 | 0.560 | 306.7 | 0.82 | -2.427 | -2.427 |
| ss_hot | 0.491 | 0.531 | 299.8 | 2.51 | 12.90 | -3.230 |
| ff_cold | 0.590 | 0.588 | 315.3 | 1.70 | -0.298 | -0.298 |
| ss_cold | 0.463 | 0.529 | 292.3 | 1.99 | no result | -2.376 |

At ss_hot, the old bench's transient alone, run without the DC analyses ahead of it, gives -3.229 fC for the same cycle. It settles to -3.11 fC by 85 ns.

## Runs
All runs were on the schematic. They are held in `build/pump/`:

- `before/` and `after3/` hold the bench at each corner, before and after the fix.
- `scratch/benchop_sscold` holds the bench's first op at ss_cold.
- `scratch/p1`, `p3`, `p13`, `p1pfd` and their variants hold the pumps alone and in pairs.
- `scratch/brkrep_sscold`, `brkdump_sscold` and `brkdump2` hold the opened loops.
- `scratch/supsweep` holds the supply sweeps.
- `scratch/tsweep_sscold` holds the temperature sweep.
- `scratch/p1pfd_dbg` holds the gmin trace.
- `scratch/p1pfd_gs` and `p1pfd_ts` hold the shunted op and the temperature sweep used to compare the PFD's states.
- `scratch/trold_*` and `oldfull_ss_hot` hold the net-charge checks.
