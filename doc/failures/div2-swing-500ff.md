# div2: small swing with the latches driving 500 fF

The first div2 had no output stage, so each CML latch (3 mA tail, 200 Ohm loads) drove its own 500 fF interpolator load. At tt the outputs swung only about 0.2 V peak-to-peak per side (qp from 0.897 to 1.097 V) with the common mode at 1.0 V, in the scratch run `div_dbg` and the first `div2` bench run.

By a hand estimate (not simulated) the latch devices added about 190 fF to every output, so the 200 Ohm loads filtered the latch waveform into a small sinusoid, and the regenerative pair never switched the tail fully. The tail also ran in triode (see `div2-tail-headroom.md`).

The fix splits the job. Two small core latches (1 mA, 400 Ohm at the time and 450 Ohm after `div2-weak-core-ss.md`, 1.0 V common mode) do the division and drive two output buffers (3 mA tail, 400 Ohm loads). PMOS bleeders of 0.75 mA per side carry part of the buffer current, so the larger load resistor does not pull the common mode below 0.9 V. The `div2` bench at tt then gave a swing of 0.46 V at a common mode of 0.91 V and 9.5 mW.
