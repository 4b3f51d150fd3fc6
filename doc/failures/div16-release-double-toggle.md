# div16: double toggle of q400 near a ck800 edge

Hand sweeps of the release phase at tt (`build/div16/hazard`, 2 ps steps) showed a window about 7 ps wide, from 58 to 52 ps ahead of a ck800 rise, in which the first fb edge comes on time but the second comes 8.75 ns after it instead of 10 ns. The divider then runs one 800 MHz period early against its own first edge. Outside the window every release gave a first period within 8 ps of 10 ns.

In the window x400 is only half discharged when ck800 rises. y400 then discharges slowly, and q400 falls, which clocks t200 and t100, and rises again within the same clock phase. A second version delayed the enable of the x400 pull-down by two inverters, so that the pull-up on x400 turns off first. The window stayed the same width (110 to 106 ps ahead of the edge) and moved 50 ps earlier, which lengthened the worst first edge by 60 ps, so that version was dropped.

The window is the setup window of the dynamic first stage, so any release that is not synchronous to ck800 has one. Only a synchronizer on ck800 removes it, and that adds at least half an 800 MHz period to the start. In the window the feedback train sits one 800 MHz period earlier than after the neighbouring phases, so the start error stays within the spread of one period that every release already has, but the first reference cycle sees a 1.25 ns step. The bench prints `div16_release_period_err_ps` so that a reset scheme that breaks the count at every phase shows up.
