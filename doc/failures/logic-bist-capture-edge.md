# Logic: monitor counters sampled on the edge that fires the samplers

`tb/test_bist_count.py` was changed so that the samplers' outputs follow the StrongARM timing.
A new word appears 150 ps after the rising ring edge that fires the samplers, and from shortly
before the next rising edge the bits that change read old or new at random, as the samplers'
own delay races the counters' clock tree. Under Icarus the previous `rtl/bist_count.sv` failed
five of the seven cases (short_window_counts, long_window_counts, biased_samples_in_turn,
windows_back_to_back and the new capture_clear_of_firing_edge). Its counts matched no run of
decided words.

The counters took the sampler outputs on the rising ring edge, the same edge that fires the
samplers. That works only while the clock tree's delay to the counter flops stays below the
samplers' clock-to-output time, which nothing holds.

The sampler word is now taken on the falling ring edge, half a ring period after the samplers
fire, and counted on the next rising edge. All seven cases pass under Icarus. The flow must
constrain the path from `s` to the capture flops as a half-cycle path with the sampler's
clock-to-output time as its input delay.
