# Spacing bench stops on its drift check at ff_cold

At ff_cold the phase path's positions keep moving by more than the bench's 0.1 degree drift limit
on some samples. In `signoff sim signoff/noatak.toml spacing --corner ff_cold --samples 5` at
7fb2065 (64 cycles held, four read) sample 3 stopped at its run about mid codes with the delay
codes moved (0.110 degree) and sample 4 at the run about mid codes itself (0.147 degree); samples
1, 2 and 5 finished. The same samples finished at 9708f87, whose runs started from their own
operating points without the guessed nodes, so the state the runs start from decides whether a
sample reads settled.

At ff_cold single cycles scatter by 0.1 to 0.2 degree (spacing-coupled-stage-settling.md), so the
bench was tried with ff runs held 80 cycles and read over eight. By hand, sample 4 then read 0.049
and 0.072 degree about mid codes, but sample 3's run with every capacitor code at 6 read 0.125
degree, against 0.040 with the shorter hold and reading, and in CI at 2ec55f3 samples 2 to 5 all
stopped on the check (0.10 to 0.12 degree), against two of five with 64 and four. A drift that
grows with a longer hold and reading points at a slow swing of the buffers' duty loops at ff_cold
rather than at noise, which the buffer's loop would have to damp. The bench went back to 64 cycles
and four read at every corner. The limit is left as it is, so the samples that stop give no
figure and their rows stay on the pending list.
