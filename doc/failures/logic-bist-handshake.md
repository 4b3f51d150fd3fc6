# Logic: monitor window handshake stuck on back-to-back requests

In the first top-level calibration run under Icarus (`python -m noatak.logic --module test_noatak_ctrl --simulator icarus`, case `calibration_completes`), calibration took its first monitor window and then waited for the second one for 60000 reference cycles. The status register showed `cal_busy` and `bist_busy` set.

The ring side of `bist_count` left its release state only when it saw both the acknowledge and the run request low. The calibration asks for its next window in the cycle after `window_ready`, so the reference side raised the new run request as soon as its acknowledge fell. Both cross through two-flop synchronisers, and the ring side never saw the two low together. The register case with two windows had passed only because the register writes left a gap between them.

The release state now waits for the acknowledge alone, and a run request that is already up starts the next window. `tb/test_bist_count.py` gained the case `windows_back_to_back`, which holds the request through three windows, and the calibration case then finished in 16 windows.
