# Logic: calibration done on codes that no window had read

With the delay trim in place, the calibration model was run with the fine step's old ending, where
done is asserted in the pass that meets the back-and-forth rule or the second quiet pass. Two
plants that change between passes were fed to it (`tests/test_calibration.py` and
`tb/test_trim_lms.py` use the same ones). When buffer 3's delay moved 0.8 degree late just as
the fine step ended, seeds 3 and 12 reported done with their worst phase 0.58 and 0.79 degree
from its place. When buffer 2's true step was 0.9 degree a code instead of the 0.2 degree that the
plant had been linearised with, the run reported done after 4 fine passes with phase 2 at 0.39
degree, although no code can bring it inside the 0.2-degree hold.

The back-and-forth rule is met in a pass that applies a move, so the final codes were never
read. A plant that moves after its last reading, or a code whose step is wider than the hold,
then passes as trimmed.

`trim_lms` now asks for one more long window once the fine step rests, and asserts done only if
that window reads all eight positions inside the hold. A confirming window that reads a position
outside the hold continues the fine step from its counts, and the pass limit still ends the run
with failed. The model `noatak.calibration.TrimLms` has the same rule. The first plant now ends
done with every true position within 0.09 degree after 16 to 18 fine passes (3 confirming
windows), and the second ends failed after 40 fine passes, 36 of them confirming windows.
