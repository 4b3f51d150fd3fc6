# div2: core stalls at ss_hot with a weak tank

With 12 um track and regenerative pairs and 400 Ohm loads in the core latches, div2 still divided at ss_hot with a 0.3 V tank, but the core only swung 0.15 V peak-to-peak per side. The outputs fell to 0.18 V peak-to-peak per side at 3.12 GHz, below what the div16 prescaler needs, and fb never toggled (scratch run `div_situ` at ss_hot). At tt the same case gave 0.44 V.

The core latches had too little gain at the slow corner to switch their tails fully, so the loop settled into a small-signal, injection-locked mode. Both pairs are now 24 um and the loads 450 Ohm. The same ss_hot case gives 0.39 V at the outputs and fb toggles at fin/32.
