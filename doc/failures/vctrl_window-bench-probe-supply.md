# vctrl_window: bench power counted the probe copy

The first run of `benches/vctrl_window.sp` read 24.5 uW at tt for a window that draws 10.2 uA at its operating point (hand operating point in `build/vctrl_window/op`). The copy of the window that measures the load on mid shared the supply source `vdut` with the window under test, so the power was doubled. The probe copy now has its own source (`vprobesup`), and the bench reads 12.2 uW at tt.
