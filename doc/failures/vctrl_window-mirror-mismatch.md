# vctrl_window: thresholds spread by mirror mismatch

The first window had its input pairs at 0.5 by 0.5 um and its loads and output mirrors at 1 by 2 um (nmos) and 1 or 2 by 2 um (pmos), all near 0.5 uA. At tt with the kit's mismatch sections and seeds 1 to 5 (hand runs of `benches/vctrl_window.sp` in `build/vctrl_window/mismatch`), the low threshold landed between 0.222 and 0.262 V and the high threshold between 0.924 and 0.948 V, against 0.240 and 0.936 V without mismatch.

Every load and mirror runs in weak inversion at the same current as the input pair, so its gm matches the pair's and each of the six mirror pairs adds its threshold mismatch to the input offset at full weight. Each load and mirror device now has four times the area at the same W/L (2 by 4 um nmos, 2 or 4 by 4 um pmos), and the input pairs are 0.7 by 0.7 um. Over nine seeds of the final cell the low threshold then spread with a sigma of about 6 mV (0.229 to 0.251 V), but the high threshold kept a sigma of about 10 mV (0.923 to 0.953 V), so its nmos input pair now dominates. A larger pair would cost load on mid, which is 7.3 fF at tt against the 10 fF limit.

Note that a seed does not give the same sample from run to run, because the netlist holds every leaf cell and the draws shift whenever another cell gains or loses a device. Compare spreads, never single seeds.
