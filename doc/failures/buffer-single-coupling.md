# One coupled stage left the later thresholds in the duty

## What failed
The mirror-load stages were replaced by a coupling capacitor on each first-stage output into an inverter biased at its own threshold through a feedback resistor, with the first round's inverters, cross-coupled pair and driver behind it. Fed at 0.144 V differential, the mismatch deck at tt gave 48.01, 48.53, 48.61, 46.70, 50.45, 50.42, 48.64 and 49.81 % for seeds 1 to 8 (sigma 1.28 %), against 1.33 % for the first-round buffer at the same amplitude.

## Cause
Runs with mismatch on one group at a time (tt, seeds 1 to 5) gave sigmas of 0.03 % for the input pair, 0.27 % for the coupled inverters and 0.51 % for the stages behind them. The coupled inverters' outputs swing only 0.85 V peak to peak with slow edges, and the next inverters compare them with their own thresholds, which differ from the coupled inverters' by their mismatch.

## Fix
Every stage that takes a slow edge is coupled and biased at its own threshold: the second inverters and the output driver as well. The sigma at tt fell to 0.47 % with the second inverters coupled and to 0.20 % with the driver coupled too (seeds 1 to 8).

## Run
`benches/buffer_mismatch.sp` by hand at tt with the kit's mismatch sections, `.option seed=N` in the model header and a source amplitude of 0.1125 V, and the group runs of `build/buffer2/grp.py` on the same deck.
