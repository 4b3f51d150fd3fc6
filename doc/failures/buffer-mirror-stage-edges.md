# Mirror-load stages made the output late to rise at ss_hot

## What failed
With the two mirror-load stages in place, the duty cycle at code 16 was 50.3 % at tt and ff_cold but 47.0 % at ss_hot. Edge times at ss_hot showed each mirror output rising about 36 ps later after its input crossing than it fell, and the cross-coupled pair behind the stages removed only part of that.

## Cause
A mirror-load output rises through the PMOS mirror and falls through the input transistor directly, and the first stage outputs fall more slowly than they rise because only the load resistor discharges them. Both effects grow where the PMOS is weakest. The output rising edge of the buffer comes from a rising mirror output, so it lags.

## Fix
The mirror PMOS was made faster (1.5/0.13 um), the transistor tails of the stages became rppd resistors with more current, the cross-coupled pair behind them was raised to 0.8 of the inverters' strength, and the following inverters were given a slightly stronger NMOS (2.45/1.3 um against 2.5/1.25 um), whose delay difference grows at ss_hot as the mirror's does. The duty cycle then read 50.3, 49.7 and 50.3 % at tt, ss_hot and ff_cold.

## Run
Buffer bench without its trim sweep (`build/buffer/scratch/quick.sp`) and edge times from scratch deck `build/buffer/scratch/edges.sp`, at tt, ss_hot and ff_cold.
