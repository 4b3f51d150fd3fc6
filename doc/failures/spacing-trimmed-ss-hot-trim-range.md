# Trimmed spacing at ss_hot limited by the offset trim's range

In CI the spacing bench met spacing_trimmed in fourteen of fifteen samples (0.38 to 1.70
degrees), and missed it at ss_hot sample 3 with 2.78 degrees against 2.5. Calibration reported
done after 4 coarse and 18 fine passes, with offset codes 0, 31 and 1 on three buffers. The
untrimmed error of that sample is 6.84 degrees, most of it a delay difference between buffers k
and k+4 (doc/failures/spacing-untrimmed-buffer-delay.md), and the offset trim is the only
control that moves phase k+4 against phase k + 180. At ss_hot it reaches +0.49 / -0.42 % of duty,
about 0.8 degree of edge, where the plan asks for plus or minus 3 % (pending rows
buffer_trim_range_low and _high). The linearised plant could reach 2.04 degrees with the codes on
their rails, and the transistors at those codes gave 2.78, because the trim is not linear near its
rails.

The fix belongs in the buffer: an offset trim whose step follows the coupled inverter's gain over
the corners, so that the range holds at ss_hot, or a smaller delay spread in the CMOS stages.
Three attempts on the trim range are recorded in buffer-trim-range.md and buffer-trim-coupled.md.
This is the first recorded attempt on the trimmed row itself.
