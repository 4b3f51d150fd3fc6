# Sampler sweep: tests too close, too early and read too soon

The sweep decks first placed a rising and a falling test every three data periods with the clock
high for 300 ps. At tt, seed 1, the fine sweep read q high on every test: near the decision the
latch had not finished when the clock fell (outd at 0.25 V after 300 ps), so the set-reset latch
kept the last test's level. With the clock high for 600 ps the low phase was left at about 300
ps, too short for the 0.5 um precharge devices, and outd still sat between 0.46 and 0.75 V at the
next clock edge. Every rising test then read taken and every falling test read old, and the
coarse sweep found no decision. Each pair of tests now takes five data periods (3.125 ns) with
the clock high for 1 ns, so a decision has 1 ns to resolve and the latch 480 ps or more to
precharge.

The buffer's output moved by about 4.5 ps over its first 10 ns while its coupled stage settled.
A seed 1 sample whose decision fell among the first tests of the fine sweep read old at -72.2 ps
there, while the coarse sweep had read taken at -71.4 ps after 30 ns, so the fine sweep missed its
decision. With tests from 10 ns, the later buffer still drifted by 1.4 ps after 13 ns, and tt
sample 2 read taken on its first test and old on the next four at higher offsets, which no
decision explains. Every sweep now starts its tests at 20 ns. At ss_hot the edges move by about
19 ps between 3 and 20 ns, so a coarse sweep placed from the early edges ran from +20.7 to
-83.3 ps and missed the -95 ps decision on all five samples. Without a guide the pilot run now
finds the edges after 16.9 ns, and a guide carries the drift from the early edges of a short
pilot to the settled ones.

q was first read 70% of the way to the next clock edge. Near the decision the latch takes up to
300 ps more and the set-reset latch and driver another 300 ps, so at tt four reads of a fine
sweep (0.25 ps steps) were still between the rails at that point and the run stopped. q is now
read 90% of the way.
