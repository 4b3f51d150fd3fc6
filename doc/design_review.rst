Design review
=============

The plan was reviewed before any design work against the requirements alone, by working concrete
cases through it (headroom, range, stability, start-up, the logic's sequences and the CPU time of
the longest run) and keeping only faults with a failing case. A second reading of the plan and the
specification added cases R2-1 and R2-2. A second round, held after the first closed loop, ran
some benches again at corners and seeds that no project run used and read the revised plan; it
added DR13 to DR29. A third round, held once the logic, model, layout, spacing bench and jitter
estimate were in, read the built design as a whole and ran the phase path on mismatch samples that
no project run used, the substitute loop at two crossings and the buffer's settled trim, and it
added DR30 to DR38. A second reader then checked the revised plan against the requirements and
added DR39 to DR43. A fourth round, held once the phase path ran at every corner, read
the samplers' spread and the phase lines' load from a CI run, changed the monitor's plan, and
had the revision read by one more reviewer; it added DR44 to DR50. The table gives each failing case, its severity, the fix that the design now
carries (or the reason for none), and the test or run that covers it. Where that run belongs to a
later stage of the project, the table says so, and the item stands in ``signoff/pending``.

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
     - Count-generator and conversion tests with unequal lanes and both duty orders
       (``tests/test_counts.py``). The monitor and trimmed-spacing rows come with the monitor and
       spacing benches.
   * - DR2
     - A frequency-count lock detector (32 plus or minus 1 in 32 cycles) accepts a loop that is
       0.43% slow and slips a cycle every 2.3 us.
     - high
     - The PFD samples up or dn about 1 ns after the reference edge (phase_err). Lock needs 128
       clean reference cycles and is lost after 4 bad ones.
     - The PFD bench prints phase_err for late and early feedback. The loop bench counts
       lock_held_cycles with the lock detector co-simulated. Logic cases of slips of 0.05% and
       0.5% both ways (cocotb, around the loop model).
   * - DR3
     - The band search can keep a band that cannot reach the target. At 101.37 MHz band 9 tops out
       at 3.2431 GHz against 3.2439 GHz, and at ss_hot it falls 7 MHz short, so the loop rails.
     - high
     - Count the 200 MHz tap, compare the two bracketing bands and keep the nearer, preset where a
       band reaches as far up as down at ss_hot, let every band span its step plus two counts at
       every corner, and step the band on a lock time-out.
     - lock_time_us as the worst over a reference sweep near every band edge and over the
       starting phase (model), and logic cases at 97.5, 100 and 102.5 MHz and in a band-edge gap.
   * - DR4
     - With cell 0 held at code 8 the others reach only +7 LSB, and a sign-sign LMS never rests, so
       a spacing can keep 2 LSB (2.3 to 2.9 degrees against 2.5).
     - medium
     - LSB of 0.65 to 0.7 degree, a dead zone, odd and even codes on alternate passes, done after
       two quiet passes, re-centring of all codes when one reaches a rail, and a saturation flag.
     - Logic cases for convergence and saturation, against the model's copy of the calibration.
       spacing_trimmed on the spacing bench (five samples, three corners). DR13, DR16 and DR19
       changed the rule.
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
     - Peaking and bandwidth rows (model, at the settled vctrl of every swept reference). The
       bandwidth stretch row is missed because the pump code follows the band number, which does
       not hold Icp times Kvco at the corners; see the pending list.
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
     - Superseded by DR13, DR16 and DR19: positions are referred to the mean of all eight, and
       the coarse step holds a pair within 0.4 degree. Logic cases cover it, and the spacing bench
       fails unless calibration reports done.
   * - DR13
     - Buffer k takes op[k] against op[k+4] and buffer k+4 the same nets reversed, so both switch
       on the two zero crossings of one sinusoid. No capacitor code can move phase k+4 against
       phase k + 180 degrees, and a rule that moves codes k and k+4 by their own errors drives
       them apart to the rails.
     - high
     - Each buffer has a 5-bit offset trim. Calibration places the four pairs with the capacitor
       codes (coarse step) and each rising edge with the offset codes (fine step).
     - Logic cases for coarse and fine convergence (cocotb, against the model's copy of the
       calibration), spacing_trimmed on the spacing bench, and the cocotb case that runs one
       sample's recorded counts through trim_lms and gets the model's codes.
   * - DR14
     - The first-cut buffer under the kit's mismatch models gave duties of 42.6 to 57.7% over six
       seeds at tt, and two of six stopped toggling at 70% input. With the interpolator and eight
       buffers the spacings were off by 15 to 60 degrees.
     - high
     - A differential PMOS input pair sized for an offset sigma near 2 mV, then CMOS stages.
     - Own row buffer_duty_mismatch (buffer alone, five samples, three corners, 48.5 to 51.5%).
       duty_low and duty_high on the spacing bench (DIV2, interpolator and eight buffers).
   * - DR15
     - The sampler decides 37.5 ps after rising data and 44.0 ps after falling data, so every
       high count reads about 1% of duty high.
     - medium
     - Calibration acts on the spacing counts, in which a common shift cancels. The high counts
       report duty only.
     - Count-generator tests with a 6.5 ps sampler bias, and the calibration cases with that
       bias. monitor_error comes with the monitor bench.
   * - DR16
     - A fine step with a dead zone near the count noise rarely sees two quiet passes, and
       shifting every offset code when one rails made a loop that never flags saturation.
     - high
     - Fine step over 2^22 samples with a 0.2 degree dead zone, done also when each code only
       steps back and forth by one, and an offset code at a rail holds and flags its buffer.
     - Calibration cases with count noise, and the saturation and rail cases (cocotb and the
       model's calibration runs).
   * - DR17
     - At ss_hot a band can settle on the flat end of its curve (about 15 MHz/V), and a feedback
       phase left arbitrary at release takes 14.7 us to pull in, for 25.5 us in all.
     - high
     - DIV16 is held in reset and released with the preset on a reference edge. The kept band is
       the one whose count at the preset lies nearer the target.
     - lock_time (model, swept over reference and starting phase). Logic case of the aligned
       start. The loop's transistor runs start this way.
   * - DR18
     - A band 0.031% short stays inside the 1 ns window for about 320 cycles, so lock is declared
       at 128 and lost later, and the restart keeps the same band for ever.
     - high
     - vctrl_window comparators on the filter's integrating node; lock only inside the window; an
       early loss of lock or a node outside the window steps the band.
     - Logic case of a loop railed 0.03% short; vctrl_window bench at three corners.
   * - DR19
     - With phase 0 as the only reference the trimmed spacing adds up to 2.84 degrees against 2.5
       with the monitor at its limit.
     - medium
     - Positions are referred to the mean of all eight, and the fine step holds each within 0.2
       degree.
     - Calibration runs of the model (worst trimmed spacing over 50 seeds) and spacing_trimmed
       on the spacing bench. monitor_error comes with the monitor bench.
   * - DR20
     - A weak driver in one buffer makes both its edges late at 50% duty, which no duty-driven
       step sees.
     - medium
     - The fine step acts on rising-edge positions, never on duty.
     - Calibration cases, and spacing_trimmed under mismatch on the spacing bench, whose plant
       takes each buffer's rising and falling edges from the transistors.
   * - DR21
     - The whole loop on transistors had never been run to its end.
     - medium
     - ``make loop`` runs the whole loop on transistors, and the runs at three corners are
       recorded with their CPU time. CI keeps the two-run substitute.
     - The whole-loop records in the README.
   * - DR22
     - A straight-line fit of the oscillator puts the settled vctrl and the loop gain wrong (local
       gain 15 to 163 MHz/V at tt).
     - medium
     - The settling run's phase model and the loop model take the band's measured curve.
     - model_phase_step and model_frequency_step; peaking and bandwidth at the settled vctrl.
   * - DR23
     - At ff, 1.14 V, 125 C the oscillator's start-up lifts vctrl from 0.598 to 1.108 V within
       12 ns, and the check run's corrections come out wrong while no row judges them.
     - high
     - Every transistor run holds the preset while the oscillator starts, then releases the
       preset and DIV16 together on a reference edge.
     - Own rows check_divide_low, check_divide_high and check_correction at every corner. The
       crossing itself comes with the crossings run.
   * - DR24
     - The settling run settles 25 ps (tt) to 47 ps (ff, 1.14 V, 125 C) early, against a 50 ps
       lock window, and the pump's leakage explains only 5 ps.
     - medium
     - Isolated with one short bench of the PFD, pump and filter (static_error_ps). See the
       failure note on the static phase error for its cause and fix.
     - static_error_ps in the blocks bench, the settling run's final phase error, and the spur
       bench, which runs at that error.
   * - DR25
     - The ff_cold loop had no operating point, because the bandgap's seeds were the tt values.
     - low
     - The loop scripts seed the bandgap from the bias block's own operating point at the run's
       corner (a 4 us supply ramp of the bias block alone).
     - lock_transistors at ff_cold.
   * - DR26
     - Window thresholds inside the pump's range leave references whose band settles outside
       them, and the sequencer steps back and forth for ever.
     - high
     - Thresholds just outside the pump's compliance, so only a railed loop trips them; when
       neighbouring bands fail on opposite sides the one inside is kept.
     - Logic case with a reference in a band-edge gap; lock_time sweep near every band edge.
   * - DR27
     - From a 0.45 V preset band 8 reaches 15 MHz down and 49 MHz up, so the nearer-count rule
       can keep a band that cannot come down far enough.
     - medium
     - The preset sits at the equal-reach point of the measured curves at ss_hot.
     - The pump bench's preset voltage; lock_time sweep; logic case with a retry.
   * - DR28
     - With the comparators on vctrl, the aligned start's 1 to 2 ns pulse kicks vctrl past any
       threshold on a good band.
     - medium
     - The comparators sit on the R1 to C1 node, and a node outside counts only when it persists.
     - vctrl_window bench; logic case of the aligned start.
   * - DR29
     - Without vctrl_window in the loop deck, lock never asserts, and tying the input would put an
       ideal stand-in between blocks.
     - low
     - vctrl_window is a leaf of the loop, in the deck, the check run and the whole loop.
     - lock_transistors at every corner.
   * - DR30
     - The offset trim fed a stage biased at its own threshold through a coupling capacitor, and
       that stage pulls the output duty back towards 50%. Settled, codes 0, 16 and 31 give 51.98,
       50.24 and 48.79% at tt and 50.64, 50.42 and 50.24% at ss_hot. The buffer bench read duty
       at 4 to 7 ns, before the stage had settled, and reported +0.49% and -0.42% at ss_hot.
     - high
     - The offset trim is removed (DR31 gives its replacement). The buffer bench reads every trim
       figure on the settled output.
     - Rows buffer_trim_early, buffer_trim_late, buffer_trim_step, buffer_trim_monotonic and
       buffer_trim_duty at three corners.
   * - DR31
     - On held-out samples at three corners buffers k and k+4 differ by 3 degrees rms and up to 10
       degrees a pair, the same picoseconds at every corner, from the threshold mismatch of the
       1 um and 1.3 um NMOS at class-A bias. With the offset trim the falling-edge spacing stays
       4.9 to 11.4 degrees off, and at ss_hot 7 of 10 samples end with an offset code on a rail and
       one trims to 4.71 degrees against 2.5.
     - high
     - Each buffer carries a 6-bit delay trim, and its CMOS stages are wider and split into
       separate devices.
     - Own row buffer_pair_delay (a swapped pair under mismatch, five samples, three corners, at
       most 6 ps). spacing_trimmed on the spacing bench (five samples, three corners).
   * - DR32
     - At mid code, 1.6 GHz into 50 fF, the output swings 0.17 to 0.97 V with a 199 ps rise at
       ss_hot, and only 0.41 to 0.74 V with 440 ps of delay at ss, 1.14 V, -40 C.
     - high
     - One coupled stage at most, followed by DC-coupled inverters sized for 50 fF at ss, 1.14 V,
       -40 C.
     - Own rows buffer_swing_low, buffer_swing_high and buffer_rise. The crossings are run by hand
       on the buffer bench and recorded in the README.
   * - DR33
     - Each sampler took its second input from a minimum inverter on its data (7.2 mV sigma), which
       moves the decision 0.85 ps at tt and 2.15 ps at ss_hot, or 1.75 degrees a spacing sigma at
       ss_hot against the monitor's 1.5 degrees. The sampler bench drove 25 ps edges, and the
       spacing bench gave all eight samplers the offsets of one.
     - high
     - Threshold devices sized for about 2 mV. The sampler bench is driven by a transistor
       buffer, and the spacing bench draws the offsets of each of the eight samplers from its own
       instance.
     - Own row sampler_offset (sampler_mismatch bench, five samples, three corners, at most 1.2 ps
       from the corner's nominal sampler). monitor_error comes with the monitor bench, in the stage "The monitor
       with rotating selectors" (DR44).
   * - DR34
     - bist_count registered the sampler outputs on the ring edge that clocks the samplers, which
       works only while the clock tree's delay stays below the samplers' clock-to-output time.
     - medium
     - bist_count captures on the falling edge of the ring clock.
     - A cocotb case in ``tb/test_bist_count.py``. The flow bench's rows flow_setup_slack and
       flow_hold_slack, on the counters that take the samplers' outputs on the falling edge.
   * - DR35
     - On a held-out ss_hot sample calibration reported done after 5 coarse and 18 fine passes with
       a predicted error of 3.98 degrees, while the transistors at those codes gave 4.71. The
       bench had linearised the plant once, about mid codes.
     - high
     - The spacing bench runs the transistors at the chosen codes, linearises again where they
       differ from the prediction by more than 0.2 degree and resumes calibration, for a fixed
       number of rounds. The trimmed figures come from the last transistor run.
     - spacing_trimmed on the spacing bench, and a cocotb case with a plant that changes between
       passes.
   * - DR36
     - The model was compared on the release from the preset, an acquisition from 1.1 ns of error
       in which the pump delivers 68 and 66 fC in the first two cycles against 266 and 274 fC from
       the DC table. The frequency step began before that had settled, and the run's step
       response ended at -78 ps, 43% of its peak. No single efficiency figure fits both.
     - high
     - Not built yet. The model is to take the pump's charge per reference cycle from a table over
       phase error and vctrl, and the settling run is to start near lock and apply a 200 ps phase
       step and then the 0.25% frequency step to the settled loop.
     - The stage "The whole loop started near lock, and a loop model on the pump's charge per
       cycle" (model_phase_step and model_frequency_step).
   * - DR37
     - The tuning points lie 0.15 V apart, and runs of plus or minus 20 mV give a Kvco 4% below to
       23% above the model's cubic. The oscillator bench loads the tank with 50 fF where the loop
       has DIV2, which runs 3.7 MHz faster, so at tt and 100 MHz the two pick bands 9 and 8.
       ``make model`` applies no bias figure and runs 12% fast at ss_hot against the blocks bench,
       and the logic bench's fit lacks the pump's efficiency.
     - medium
     - Not built yet. The local gain is to be measured around the settled vctrl, the oscillator
       bench is to be loaded by DIV2, and one fit is to serve every consumer.
     - The stage "The whole loop started near lock, and a loop model on the pump's charge per
       cycle" (model_phase_step and model_frequency_step).
   * - DR38
     - At ss, 1.14 V, -40 C gmin and source stepping fail on the pump bench and every node reads
       nan, after which the bench ran 60 minutes of CPU without ending (5 minutes at tt). It
       solves with tt transistors at -40 C or with ss at 27 C.
     - medium
     - The pump has one operating point there; the PFD beside it has none, because its flops'
       dynamic nodes have no DC driver and only leakage holds them at ss and -40 C. The pump
       bench powers the PFD up after its DC analyses and holds the third pump idle until the PFD
       takes over at 3 ns. Keepers in the PFD are left open, because they move the reset pulse.
     - ``make crossings`` at ss, 1.14 V, -40 C.
   * - DR39
     - Plus or minus 8 ps at the fastest corner needs steps of 0.26 ps on average, and holding the
       step to 0.52 ps at ss_hot then lets it spread only 2 times over the corners, where the
       offset trim's step spread 4.75 times. A step larger than the 0.4-degree hold makes the fine step
       cycle.
     - high
     - The range is set from need. After the coarse step each buffer corrects half of its pair's
       difference, so plus or minus 6 ps at the fastest corner is enough. The step is judged at the
       slowest corner and crossing.
     - Own rows buffer_trim_early and buffer_trim_late (at least 6 ps each) and buffer_trim_step
       (at most 0.3 degree).
   * - DR40
     - NMOS switches on a rail-to-rail node turn off near vdd - Vt at ss_hot, so the trim moves the
       rising edge 8 ps and the falling edge about 1 ps. That is 1.1% of duty and 4 degrees on the
       falling edges, which no row saw because calibration reads rising edges and duty was judged
       untrimmed only.
     - high
     - The trim's switches conduct on both edges.
     - Own row buffer_trim_duty (at most 0.5% over all 64 codes). duty_trimmed_low and
       duty_trimmed_high (47 to 53% at the calibrated codes) on the spacing bench.
   * - DR41
     - The back-and-forth rule asserted done in the pass that applies the last move, so the final
       codes were never read. With true errors spread over plus or minus 0.2 degree and 0.05
       degree of noise, all eight read inside the hold on only about half the windows, and good
       samples fail.
     - medium
     - trim_lms asserts done only after one confirming window at the final codes. The spacing
       bench's rounds judge the transistor positions against the model's prediction.
     - Cocotb cases in ``tb/test_trim_lms.py``.
   * - DR42
     - The 0.25% frequency step moves vctrl by 57 to 133 mV, and at ss_hot a band settled well
       above its preset has about 6 MHz of reach left on one side. The dense gain points do not
       cover that span.
     - medium
     - Not built yet. The step is to go towards the band's larger reach, vctrl after it is to be
       checked inside the pump's range, and the local gain is to be measured over the span that
       the steps cover.
     - The stage "The whole loop started near lock, and a loop model on the pump's charge per
       cycle" (model_frequency_step and the near-lock start of ``make loop``).
   * - DR43
     - The transistors ran 9 to 12 MHz off the fit, so a vctrl taken from the model is 0.1 to
       0.17 V off. The 0.3% error decays over R1 C1 = 0.82 us inside the 1 ns window, and lock asserts
       after 128 cycles while it still moves. DIV16's unreset CML stage adds 0.5 to 1.9 ns of
       offset that nobody chose.
     - high
     - Not built yet. vctrl is to be preset from the transistor oscillator loaded by DIV2 and held
       while it starts, DIV16 released so that the first feedback edge lands 200 ps late, and the
       run ended once the error has stayed within 5 ps of its final value for 32 cycles with lock
       held. The check run is to start in lock with its first edge 50 ps late.
     - The stage "The whole loop started near lock, and a loop model on the pump's charge per
       cycle" (the near-lock start of ``make loop``, model_phase_step and the check run started
       in lock).
   * - DR44
     - The samplers' timing offsets set the trimmed spacing, and no sizing brings them down. In CI
       at 57c03fc sampler instants moved up to 1.81 ps (tt), 1.71 ps (ss_hot) and 1.27 ps
       (ff_cold) from the nominal one after four sizings and a track-and-hold front end, adjacent
       samplers differed by up to 4.0 ps (2.3 degrees), and calibration trimmed that skew into the
       phases: 2.52 degrees at ss_hot sample 2 with calibration done.
     - high
     - Not built yet. An 8:1 selector is placed ahead of each sampler, and the phases are rotated
       through the samplers in eight parts a window, so each sampler's offset enters the counts
       with both signs and cancels. What remains is each selector input's own delay, averaged over
       the eight selectors.
     - The stage "The monitor with rotating selectors": monitor_error with error_unrotated_deg
       printed beside it, and spacing_trimmed through the rotated monitor.
   * - DR45
     - ``benches/buffer.sp`` and ``benches/phase_path.sp`` load each buffer with one 50 fF
       capacitor, while the product's buffers also drive the monitor's pins (27 fF today, eight
       selector pins with the rotation) and the wire past them. Rise, delay, trim and duty are read
       on a lighter load than the product's.
     - medium
     - Not built yet. Every deck that holds the buffers is to load each with 50 fF, the monitor's
       pins and the estimated wire, and the output stage is to be sized for that load at ss,
       1.14 V, -40 C.
     - The stage "The monitor with rotating selectors": the buffer rows, spacing and duty rows on
       the heavier load.
   * - DR46
     - Searching every path's instant in the monitor bench costs hours. 64 paths with two edges
       each, about nine transients of 2 ns a search at 7.6 s of CPU a simulated ns, come to about
       17,500 s a sample, or 9 hours on 8 cores for fifteen samples.
     - high
     - Not built yet. One transient steps the rotation through its eight values with all eight
       phases running and measures every selector input's delay on both edges. Each sampler's
       instant is searched once on its selector's output, and a path's instant is the sum. A full
       search of all 64 paths on one tt sample, outside CI, checks the sum.
     - The stage "The monitor with rotating selectors": the monitor bench's CPU in CI and
       ``make monitor-paths``.
   * - DR47
     - A 2.5 fF selector pin is about 1 um of gate. A 0.7/0.13 um NMOS has 12.9 mV of threshold
       sigma, 0.85 ps on a 45 ps edge and 1.13 ps on 60 ps, and 4,000 draws of fifteen samples by
       eight spacings fail the monitor row 14% of the time at 1.4 ps an input. With eight pins and
       8 fF of wire the ss rise grows from 45 to about 66 ps.
     - medium
     - Not built yet. The input devices get about twice that area (about 5 fF a pin, 45 fF a
       line), and the buffer is sized for its whole load.
     - The stage "The monitor with rotating selectors": own rows selector_skew and selector_pin,
       and buffer_rise.
   * - DR48
     - The rotation hides a dead selector or sampler. Selector 3 stuck low reads every spacing near
       56 degrees (they add to 450), which an LMS on positions about their mean cannot see. It
       equalises the readings and leaves up to 1.8 degrees of true error at the duty row's limits,
       with calibration done.
     - medium
     - Not built yet. Every valid word has exactly two disagreements around the ring. The counters
       count the others, and a window with more than 0.5% of them, or whose disagreements do not
       add to twice its samples, fails calibration with the monitor flagged.
     - The stage "The monitor with rotating selectors": pytest cases of a dead selector and a dead
       input, and a logic case of a dead path.
   * - DR49
     - The flow and the datasheet come before the monitor changes the logic. The flow's slack and
       a logic fault planted in bist_count would be read on counters that the monitor rewrites,
       the selector would miss the crossings, and the datasheet would lack the monitor.
     - low
     - The flow runs in every CI run, so its rows follow the logic as it changes. The logic fault
       is planted in trim_lms. The monitor's stage runs the selector's crossings and
       ``make datasheet`` again.
     - The flow bench's rows flow_violations, flow_setup_slack and flow_hold_slack in CI, and the
       planted fault in trim_lms.
   * - DR50
     - The seven unselected phases couple into a selector's shared node in a pattern that depends
       on duty and spacing. At 1.5% duty error phase m+4 falls 9.4 ps from phase m's rise, and
       0.4 fF into a 12 fF node moves the crossing about 0.28 ps, alike in all eight selectors,
       so the rotation neither cancels nor averages it.
     - low
     - Not built yet. Each input's enable device sits next to the shared node and its data device
       outside, and the path delays are measured with all eight unequal phases running.
     - The stage "The monitor with rotating selectors": the selector bench and monitor_error.
   * - DR51
     - Writing 0x01 to CONTROL starts calibration and clears dither_en, and with a 90.09 MHz ring
       calibration then fails (count model).
     - low
     - The register map says to keep bit 4 set (0x11, 0x12, 0x16).
     - Documents only, no run.
