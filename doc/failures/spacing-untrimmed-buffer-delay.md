# Untrimmed spacing set by buffer delay mismatch

The spacing bench (DIV2, the extracted interpolator and eight buffers under mismatch, each buffer
into 50 fF) gives an untrimmed spacing error of 4.43 to 8.04 degrees in nine samples (tt seeds 1
to 5, ss_hot and ff_cold seeds 1 and 2, by hand with `signoff sim`), against the stretch target
of 4 degrees. Every duty stays within 49.9 to 50.8 %, so the input pairs' offsets are small. Phase
k+4 sits up to 6.7 degrees from phase k + 180 (tt seeds 3 and 5, pair 2). Buffers k and k+4 switch
on the crossings of one differential signal, and an offset that moved one rising edge that far
would move its duty by 3.7 %. The cause is a delay difference between buffers k and k+4, which
moves both edges of one buffer together, about 12 ps of a 293 ps delay. The CMOS stages after the input pair carry that mismatch, and their slow
edges (the pending row buffer_rise_ss_hot) make it worse.

The calibration removes it: the offset codes place each rising edge, and the trimmed error is
0.48 to 1.71 degrees in the same samples against 2.5. The untrimmed row is a stretch row and
stays unmet. A buffer with faster, larger CMOS stages after the input pair would shrink the
delay spread; that is the buffer's next change when the phase path is reworked.
