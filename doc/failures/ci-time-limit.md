# CI stopped at its 7200 s limit

## What failed
The project's CI of 6af72d9 did not finish within its 7200 s, and `make` ended with error 143.
The same commit run here (a clean clone beside the project, empty HOME, idle machine) took 7832 s:
118 minutes for the specification's rows and 10 for the planted faults, 964 minutes of CPU on 8
cores. At 6568583 the same run had taken 59 minutes and 440 minutes of CPU.

## Cause
The rows are bound by the machine's throughput, not by one long run: their runs summed 951
minutes of wall time, and 8 cores give 944 in 118 minutes. Three things raised the CPU.

- The machine itself runs slower on some days. The sampler_mismatch bench, whose decks have not
  changed since 6568583, took 157 s of CPU a sample at tt in that CI run (13.1 minutes for five)
  against 65 s in CI at 6568583 (5.4 minutes). On 2026-12-24 seed 1 took 100 s alone, and seeds
  1 to 8 at once took 119 to 146 s each (136 s on average), seeds 1 to 16 at once 129 to 143 s
  (137 s): more runs than cores cost no CPU, and a full machine costs each run about 1.4 times
  its CPU alone.
- The flow. Sign-off now starts it first, beside three blocks benches of eight decks each and
  the loop runs, and its OpenMP threads spun at their barriers while other runs held the cores:
  global placement took 758 s of CPU in CI against 60 s in a hand run with waiting threads
  asleep (four threads, 2026-12-24). Detailed routing took 101 minutes of CPU after the logic grew
  to 14,222 cells: it started from 5900 violations, mostly Metal2 shorts and spacing, with the
  cells crowded in the middle of the die at placement density 0.60. A hand run at 4 threads
  started from the same 5900, so the routing itself, not the spin, sets that figure.
- The spacing bench, 430 of the 964 minutes. Its eight-sampler deck ran every lane through the
  tests of the widest bracket, at the time step that all eight need: 616 to 886 s of CPU a
  sample, half of each sample.

## Fix
- Each of the eight samplers runs with its buffer in the one-sampler deck, a seed of its own
  each (`noatak.sampler.lane_offsets`). By hand at tt seed 1 the eight took 396 s of CPU against
  the deck's 630 s, and the whole spacing sample 961 s.
- The flow's waiting threads sleep (OMP_WAIT_POLICY=PASSIVE), it runs on four threads, and its
  placement density is 0.50. By hand on 2026-12-24 detailed routing then started from 5258
  violations and took 70 minutes of CPU, the whole flow 82, with setup slack +0.2494 ns and hold
  slack +0.0555 ns.

## Result
CI at d4622ce, with both changes, took 7253 s here: 108 minutes for the rows and 11 for the
faults, 886 minutes of CPU. The spacing bench took 374 minutes of CPU against 430 and the flow
103 against 132 (detailed routing 87 against 101, global placement 78 s against 758 s). The
machine ran as slowly as for 6af72d9 (blocks 39.0 minutes at tt against 38.0), so the run still
missed the 7200 s by 53 s, and the limit stays open on the pending list (ci_wall_time).

Since 47c57f0 the model's lock sweep runs on eight processes and the oscillator's noise decks
eight at a time, which in CI at d4622ce ran on one core for 251 s and about 3 minutes of the
planted loop filter fault's 10.7, the last run, on an otherwise idle machine. By hand the fault's
sweep took 39 s against 212 s with the same results. The whole of CI was not run on that commit.

Two hand runs of the flow on 2026-12-24 at density 0.50's commit, four threads each, two flows at
once, looked for a lighter detailed routing; neither is adopted, since no CI ran with it. Global
routing with Metal2 and Metal3 held back (adjustment 0.5 and 0.4, Metal4 and Metal5 0.1, against 0.3
on every layer) put 7.0 and 1.7 % of their capacity on Metal4 and Metal5 against 3.5 and 1.0 %, and
detailed routing started from 4079 violations against 5258 and took 64 minutes of CPU against 70,
with setup slack +0.2992 ns and hold slack +0.0560 ns. Density 0.45 started from 5559 and was
stopped after its second pass (2085 left).
