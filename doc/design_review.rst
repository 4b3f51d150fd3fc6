Design review
=============

The plan was reviewed before any design work against the requirements alone, by working concrete
cases through it (headroom, range, stability, start-up, the logic's sequences and the CPU time of
the longest run) and keeping only faults with a failing case. A second reading of the plan and the
specification added cases R2-1 and R2-2. The table gives each failing
case, its severity, the fix that the design now carries (or the reason for none), and the test or
run that covers it. Where that run belongs to a later stage of the project, the table says so, and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The disagreement count averages the rising-edge and falling-edge spacing. Neighbours with
       duties of 51.5% and 48.5% and rising edges exactly 45 degrees apart read 39.6 degrees, and
       the trim would then push the error into the rising edges.
     - high
     - The rising-edge spacing is taken as 180 (D(k) + H(k) - H(k+1)) / N over 2^18 samples, and
       the model builds counts from both edges of each transistor waveform.
     - Count conversion tests with unequal duties in both orders, and the monitor and trimmed
       spacing rows. Not built yet (monitor stage).
   * - DR2
     - A frequency-count lock detector (32 plus or minus 1 in 32 cycles) accepts a loop that is
       0.43% slow and slips a cycle every 2.3 us.
     - high
     - The PFD samples up or dn about 1 ns after the reference edge (phase_err). Lock needs 128
       clean reference cycles and is lost after 4 bad ones.
     - The PFD bench prints phase_err for late and early feedback. The loop bench counts
       lock_held_cycles with the lock detector co-simulated. Logic cases for a slipping loop come
       with the logic bench.
   * - DR3
     - The band search can keep a band that cannot reach the target. At 101.37 MHz band 9 tops out
       at 3.2431 GHz against 3.2439 GHz, and at ss_hot it falls 7 MHz short, so the loop rails.
     - high
     - Count the 200 MHz tap, compare the two bracketing bands and keep the nearer, preset where a
       band reaches as far up as down at ss_hot, let every band span its step plus two counts at
       every corner, and step the band on a lock time-out.
     - lock_time_us as the worst over a reference sweep near every band edge (model), and logic
       cases at 97.5 and 102.5 MHz. Not built yet (logic and model stage).
   * - DR4
     - With cell 0 held at code 8 the others reach only +7 LSB, and a sign-sign LMS never rests, so
       a spacing can keep 2 LSB (2.3 to 2.9 degrees against 2.5).
     - medium
     - LSB of 0.65 to 0.7 degree, a dead zone, odd and even codes on alternate passes, done after
       two quiet passes, re-centring of all codes when one reaches a rail, and a saturation flag.
     - spacing_trimmed with mismatch at every corner, and logic cases for convergence and
       saturation. Not built yet. R2-2 changes the dead zone.
   * - DR5
     - At ff_cold the tank swing can put more than 1.6 V across the cross-coupled gates and the
       varactors of lv devices.
     - medium
     - The oscillator bench prints the largest voltage across any pair of terminals of the pair,
       the varactors and the band switches. Limit 1.6 V at every corner.
     - Oscillator bench, vmax figures.
   * - DR6
     - DIV16 loads only DIV2's I output, giving about 2.3 degrees of quadrature error of fixed sign.
     - medium
     - Q carries a dummy copy of the DIV16 input.
     - DIV2 bench: quadrature error and the load on I and Q.
   * - DR7
     - The eight buffers' fast edges hold the step near 2 to 3 ps, so a 2 us loop takes 50 to 80
       minutes a corner.
     - medium
     - One loop bench (phase step, then a frequency step at 1 us). The buffers stand in the loop
       as their measured input capacitance on kit capacitors. Circuit faults aim at block benches.
       A corner over 30 minutes takes the two-run substitute.
     - The loop's CPU time, recorded in the README.
   * - DR8
     - R1 10.5 kOhm, C1 35 pF, C2 1.7 pF give 1.06 to 1.89 dB of peaking and 1.25 to 2.71 MHz of
       bandwidth over Kvco 60 to 140 MHz/V.
     - low
     - Icp 300 uA, R1 13.7 kOhm, C1 60 pF, C2 0.9 pF, and the pump scaled by band to hold Icp
       times Kvco within 20%.
     - Peaking and bandwidth rows (model). Not built yet.
   * - DR9
     - A trim capacitor to ground only scales the interpolator's output and leaves its crossing
       where it was.
     - high
     - Trim units move from a cell's leading input to its lagging input.
     - Interpolator bench: degrees per LSB at every code.
   * - DR10
     - A 45-degree cell sums two phases at half weight and has 0.71 of a pure cell's amplitude, so
       the buffer delays alternate phases differently.
     - medium
     - The 0, 90, 180 and 270-degree cells take 0.71 of their capacitance from their phase and the
       rest to ground.
     - Interpolator bench amplitudes, then the untrimmed spacing and duty rows.
   * - DR11
     - With CML edges faster than the 156 ps between I and Q, the interpolated sum is flat between
       them and its crossing is set by offset and noise.
     - medium
     - DIV2 outputs stay near sinusoidal, with 10 to 90% edges of 120 ps or more.
     - DIV2 bench edge time.
   * - DR12
     - A ring at exactly 90 MHz is coherent with the 1.6 GHz phases, and samples fall on nine
       instants only.
     - medium
     - Dither bits driven by an LFSR move the ring period by 2 to 5%.
     - Ring bench dither step. The monitor error row with counts from the model comes later.
   * - R2-1
     - Feedback that leads the reference by 3 ns is reset before the reference-delayed sample, so
       phase_err reads low. A loop 0.3% fast on its floor slips every 333 cycles with phase_err
       high for about 25 of them, and lock is asserted on a slipping loop.
     - high
     - A second flop samples up or dn about 1 ns after the feedback edge, and phase_err is the OR
       of both flops. The lock detector resynchronises it to the reference.
     - PFD bench: phase_err with the feedback 3 ns late and 3 ns early.
   * - R2-2
     - The trim's hold band (0.6 degree) is smaller than its step (0.7 degree). A phase 0.35 degree
       early is moved one LSB late and back on every even pass, so calibration never reports done.
       A wider hold lets held differences accumulate to 1.2 degrees.
     - medium
     - Each code follows the sign of its own phase's position error from phase 0 (the summed
       spacings less 45 degrees each), held within 0.4 degree, and the spacing bench fails unless
       calibration reports done.
     - Logic cases and spacing_trimmed. Not built yet (logic stage). The rule stands on the
       pending list.
