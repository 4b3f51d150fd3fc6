# Cross-coupled pair skipped cycles behind the coupled inverters

## What failed
With all three stages coupled and the first round's cross-coupled pair still joining fa and fb, the buffer bench at ss_hot found no output edge at the mid code. Over 3.1 ns after the start, ga crossed its mean 12 times, fb 8 times and o only twice. At tt and ff_cold the same circuit toggled on every cycle.

## Cause
Each coupled inverter is biased at its threshold, where its gain is highest, and at ss_hot the cross-coupled pair then holds fa and fb against the inverters long enough to miss cycles. The pair had been added to pull the mirror-stage outputs into step, which the coupled stages no longer need.

## Fix
The cross-coupled pair was removed. Only the b side (fb) drives the output, and the a side stays to load the first stage evenly and to take the other share of the trim current. At ss_hot the buffer then toggles with a duty of 50.2 %.

## Run
`benches/buffer.sp` at ss_hot with the trim sweep from 3.3 ns, and a scratch deck writing o, fb, h, ga, outb and xb at ss_hot.
