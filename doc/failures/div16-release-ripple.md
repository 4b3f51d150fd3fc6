# div16: long first edge after reset at ss_hot

The first reset version held the three TSPC stages so that the first ck800 rise after release ripples through all of them. At ss_hot the first fb rise came 0.83 to 1.99 ns after the release over 17 release phases (`benches/div16.sp`), close to the 2 ns start budget of the loop. The spread of one 800 MHz period is expected, because the prescaler is not reset, but the fixed ripple from ck800 to fb took about 0.8 ns.

That ripple runs through falling q400 and q200 and the rising ck400 and ck200 behind them. The 1 um series pull-down of each TSPC output stage and the 0.5 um / 1 um clock inverters were the slowest steps. The output pull-down is now 2 um and the two clock inverters are 1 um / 2 um. At ss_hot the first fb rise now comes 0.70 to 1.87 ns after release, and div16_delay_ps fell from 1043 to 918 ps.
