# Bias resistor-only operating point

With R2A equal to R2B, the DC temperature sweep at tt found a second operating point from -25 C to 65 C. Both diodes were off, a and b sat at 0.36 to 0.56 V, vbg was 0.18 to 0.28 V and each output gave 17 to 27 uA. In that state a and b both equal I x R2, so the amplifier only sees its own offset and can hold any current. The start-up did not help because a was already above the threshold of its sense device.

The fix makes R2B 5 % shorter than R2A (492 um against 518 um). With the diodes off, b then sits below a by 5 % of the voltage and the amplifier raises the current until the diodes conduct. The same sweep then showed a single smooth curve, and the ratio change was absorbed when R1 was retuned for the temperature coefficient.
