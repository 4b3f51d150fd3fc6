# div16: no division with a weak input

With 4 um clock and regenerative pairs, the div16 prescaler needed about 0.25 V amplitude per side at 1.6 GHz. At 0.15 V amplitude (0.3 V peak-to-peak per side) it stayed near balance (p800 between 1.022 and 1.048 V), and fb never toggled at tt or at ss_hot (scratch runs `div_weak16` and `div_pre`). The div2 outputs only reach 0.32 V peak-to-peak at ss_hot, so this had no margin.

The 4 um clock pair needed close to 0.3 V of differential clock to steer the 250 uA tail, and the regenerative pair was too weak to complete the decision in the short hold phase. Both pairs are now 8 um, with the track pair left at 4 um. The prescaler now divides down to 0.1 V amplitude per side at tt and at ss_hot. At 0.05 V it runs free near 2 GHz. The Q dummy in div2 was widened in the same way.
