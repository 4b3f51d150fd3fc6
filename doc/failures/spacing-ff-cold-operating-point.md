# Spacing bench stops at ff_cold on the phase path's operating point

In CI at 9708f87 three of the five ff_cold samples of the spacing bench gave no figures. In
sample 1 the linearising run about mid codes (every capacitor code at 6) found no operating
point: the transient's operating point failed with "timestep too small" on node ibias2, and
ngspice stopped. In sample 2 the run at mid codes fell back to source stepping, which failed,
then to the transient operating point, and it was still running after 30 minutes of CPU (3 to 4
minutes is usual) when the bench's time ran out. In sample 5 the round 1 linearising run read a
phase moving 0.12 degree over its measured cycles, over the bench's drift limit, so the bench
refused the run. Samples 3 and 4 finished (trimmed 0.25 degree and less).

The operating point of the phase path at ff_cold depends on the codes and the sample, as DIV2's
latches have no unique DC point and DIV16's prescaler outputs are only guessed. The deck holds
the latches balanced with .ic and guesses the prescaler with .nodeset, which did not suffice
here. The fix is the loop's method: a DC sweep of the temperature from 27 C to the corner whose
every node seeds the transient, run once a sample and reused by every run of that sample, and a
settling time for ff_cold long enough for its slower-settling samples.

## Fix

Below 27 C the bench now sweeps the temperature from 27 C to the corner once a sample, in DC at
mid codes, and gives the runs from the operating point all of that sweep's node voltages as
.nodeset lines. At the other corners a DC operating point at mid codes serves the same purpose,
after tt sample 1 failed the same way ("timestep too small", node ibias2) at the capacitor codes
of its first round. The calibration rounds no longer start from an operating point: each runs on
from the last point of the run before. By hand at ff_cold sample 1 the sweep took 75 s of CPU,
both runs about mid codes found their operating point, and the bench trimmed to 0.27 degree in
two rounds (807 s of CPU). Sample 2 trimmed to 0.14 degree and sample 5 to 0.26 degree (earlier
versions of the bench with the same sweep). A round resumed with its capacitor codes kept read a
drift of 0.098 degree against the 0.1 degree limit after eight cycles at sample 1, so such rounds
now read after twelve.
