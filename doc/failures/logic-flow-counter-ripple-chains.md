# Logic flow: monitor counters mapped as ripple chains

In the first runs of `flow/run.sh`, `noatak_ctrl` was synthesised flat (20,451 cells). After
placement the worst setup slack at the slow corner was -1.68 to -1.97 ns, on paths from the
falling-edge sample flops of `bist_count` to its high and diff counters. Each of these paths
must add a sample bit to a 23-bit count within half a ring period (3.75 ns, less 0.4 ns of
uncertainty). The timing report showed a chain of about twenty `and2` cells, which is a ripple
incrementer. Timing repair after the clock tree left the slack at -1.87 ns, because it sizes
and buffers cells but does not restructure logic.

Yosys maps the adders as Kogge-Stone, but ABC bounds every path of a module by that module's
deepest path and recovers area on the rest. In the flat netlist the deepest path is the
calibration's arithmetic on the snapshot, which has a whole ring period under its maximum delay.
ABC therefore folded the counters' carry trees into chains. The generic ABC pass inside
`synth` did the same, and skipping it (`SYNTH_ARGS = -noabc`) alone changed nothing. The
period given to ABC (`ABC_CLOCK_PERIOD_IN_PS`) is not read by the flow's speed script.

The flow now synthesises hierarchically (`SYNTH_HIERARCHICAL = 1`, with `-noabc`), so ABC maps
`bist_count` apart from `trim_lms` and keeps the counters' carry trees. After placement the
worst setup slack at the slow corner is +0.10 ns, with no failing endpoint, and the repair
after the clock tree finds no setup or hold violation.
