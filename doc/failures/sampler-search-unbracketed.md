# Eight-sampler search stopped on reads that did not bracket a decision

In CI at 2ec55f3 the spacing bench gave no figures at tt sample 2, because
`noatak.sampler.eight_offsets` stopped with "eight samplers sampler 3, rising data: the reads of
-73.45 to -70.65 ps do not cover the decision". The guided run's six tests within 2.5 ps of the
nominal decision, and the next run's four, left sampler 3's rising decision outside, and several
of its tests did not resolve, so the few resolved reads neither started old nor ended new. The
search moved on only where every read lay on one side of the decision, and stopped on a mixed set.

The search now widens its span on both sides by its reach where the resolved reads do not bracket
the decision. By hand on the same sample it resolved sampler 3 at -70.65 ps on rising data in two
more runs (449 s of CPU for the eight samplers), and in CI at a9b5bee tt sample 2 finished with a
trimmed error of 1.62 degrees. A pytest case plans the widened tests.
