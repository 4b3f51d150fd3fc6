# PFD reset pulse shortened for ss_hot

The reset pulse of the first cut is 232 ps at tt, 329 ps at ss_hot and 170 ps at ff_cold (scratch deck `build/pfd_exp/rp.sp`, zero offset). Gate delays spread by a factor of 1.93 from ff_cold to ss_hot, more than the 1.67 that the 150 to 250 ps window allows, so the pulse can meet the window at ss_hot only if it falls below 150 ps at ff_cold.

The copy of y for the reset NAND was cut from three inverters to one (0.6 um by 1.2 um). That gave 168 ps at tt, 237 ps at ss_hot and 124 ps at ff_cold. The full PFD bench at tt then showed a net up-minus-dn width of 59.2 ps for a 50 ps offset and 111.1 ps for 100 ps, so the dead-zone check failed at its first step (`pfd_deadzone_ps` = 100). The first cut gives 53.4 ps for 50 ps in the same scratch deck (`build/pfd_exp/nw.sp`). This is the symptom of `pfd-gain-error-short-pulses.md`, where the later flop's output had not settled before the reset. The waveforms of this version were not examined. Doubling the flop's clocked NMOS stack to 4 um gave 183 ps and 57.1 ps, which is no better.

The three-inverter copy is kept. A reset pulse under 250 ps at ss_hot needs a faster flop and output chain, so that the later pulse settles within about 170 ps at tt, and this has not been done.
