# Trimmed spacing at tt set by one sampler's offset

The spacing bench at tt, sample seed 1, ended with a trimmed spacing error of 2.65 degrees
against the limit of 2.5, above the untrimmed 1.86 degrees (build/spacing_helper/final_tt1,
delay-trim buffer and the eight-sampler measurement as they stood at 14:43). Calibration
reported done after two rounds, and the model's plant agreed with the transistors within 0.09
degree, so the codes do what the model says.

The eight samplers' decision offsets from `noatak.sampler.eight_offsets` were -69.57, -69.01,
-70.13, -73.04, -68.51, -69.78, -69.27 and -68.87 ps on rising data. Sampler 3 decides about
3.5 ps earlier than the others, and the nominal sampler read -69.94 ps. The calibration trims the
positions that the monitor reads, so phase 3 is placed 3.5 ps (2.0 degrees) off to cancel its
sampler, and the spacings on either side of phase 3 carry it. The same sampler needed a second
guided sweep (its first read nan), so the figure may be a measurement fault rather than the
sampler's mismatch. The sampler_offset row allows 1.2 ps from the nominal sampler.

Nothing in the spacing bench can correct it: a sampler's skew is the monitor's error and enters
the trimmed error one for one. The fix belongs to the samplers (a checked measurement of sampler
3, or a smaller offset spread). This is the first recorded attempt on this failure.

## With each sampler's own offsets in the bench

The spacing bench now takes each of the eight samplers' instants from its own instance on the same
sample (`noatak.sampler.eight_offsets`). At tt sample 1 (hand run, after the calibration rounds were
fixed) the rising instants spread from -72.45 to -70.91 ps and the trimmed error was 0.75 degree
in three rounds, with the model's own error at those codes 0.80 degree, so the sampler spread alone
accounts for it. `signoff sim signoff/noatak.toml spacing --corner ss_hot --samples 5` at 7fb2065
gave trimmed errors of 1.15 to 2.52 degrees, sample 2 over the 2.5 degree limit by 0.02 degree.
There the eight rising instants of one sample spread by up to 5.1 ps (sample 3, 2.9 degrees), and
adjacent samplers differ by up to 4.0 ps (2.3 degrees). Calibration reported done at every sample.

The sampler's timing offset sets this figure, and four attempts on the sampler have not brought its
sigma down from 0.8 to 1.4 ps (sampler-timing-offset.md, sampler-track-and-hold.md). Cancelling the
samplers' offsets in the monitor, for example by letting every sampler read every phase in turn,
would remove it; that changes the monitor's plan and is left to the monitor with rotating selectors.
