# Count generator on a lattice of instants

The first count generator took the ring at 89.7 MHz exactly, with a 16-bit LFSR for the dither. On eight ideal phases a 2^22 window read spacings up to 0.60 degree off, where independent samples would give a sigma of 0.058 degree. A 23-bit LFSR brought the sigma down to 0.15 degree. With a 31-bit LFSR it still stopped falling with the window length (0.25, 0.16 and 0.14 degree at 2^18, 2^20 and 2^22).

The cause was the frequency itself. 1.6 GHz over 89.7 MHz is 16000/897, and the 3.1% dither step is 496/897 of a phase period, so every sampling instant falls on one of 897 points of the period, 0.4 degree apart. The 16-bit LFSR added a second problem, because it repeats 64 times in a 2^22 window. Any ring frequency written with a few digits (62.3, 75.1, 91.37 MHz) makes such a lattice.

The fix has two parts. `sample_counts` now refuses a set-up whose instants leave any coverage bin under a quarter of its share (about 64 instants a bin) or whose distribution strays more than 4/sqrt(N) from uniform. The default ring frequency sits 0.07% above 89.7 MHz, and the model runs draw it within 1% of 89.7 MHz. With the 31-bit LFSR at 89.98 MHz the sigma is 0.18, 0.087 and 0.045 degree at 2^18, 2^20 and 2^22. The probes were `/tmp` scripts on `noatak.counts` over 10 to 40 seeds.
