# PMOS input pair gave too little gain to drive the inverters

## What failed
The first differential buffer had a PMOS pair (12/0.3 um a side) with its bulk on vdd, rppd loads to vss and the first-cut inverter chain behind it. At an input common mode of 0.4 V the operating point put the tail PMOS in triode (0.22 V across it against a saturation voltage of 0.37 V), with 103 uA of tail current and 0.5 mS of pair transconductance. With the bulk tied to the tail and the input common mode at 0.25 V, the first stage outputs swung only from 0.38 to 0.68 V at tt and the inverters behind them never switched, so the bench found no output edge. The input capacitance was 41 fF.

## Cause
The SG13G2 lv PMOS needs about 0.8 V of gate drive for 50 uA at W/L = 4, so a PMOS pair, its tail and a useful drain voltage do not fit under 1.2 V unless the input common mode is low and the pair's bulk follows its source. The pair's gain at 1.6 GHz was then about 2, which cannot lift a 0.23 V input to an inverter's full swing.

## Fix
The pair was made shorter (14/0.2 um) with its bulk on the tail, the tail was doubled, and the inverters were replaced by mirror-load stages that do not need a full swing at their input. The interpolator's output bias moved to a quarter of vdd so that the tail keeps its headroom at ss_hot.

## Run
Scratch decks `build/buffer/scratch/op.sp` (operating point) and `build/buffer/scratch/quick.sp` (the buffer bench without its trim sweep) at tt.
