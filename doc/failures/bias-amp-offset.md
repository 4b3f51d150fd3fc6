# Bias error amplifier offset

The first error amplifier had a PMOS input pair on taps at half of each R2 and an NMOS mirror load (w=2u l=2u). In the tt operating point, b sat 20 mV above a, so the branch current was 58 uA instead of 50 uA. The load diode sat at 0.35 V while the output node (vg) sat at 0.59 V, and that drain voltage mismatch set a large systematic offset. A longer load (w=1u l=8u) matched the drains at tt, but the DC temperature sweep then showed the offset growing from 2.5 mV to 16 mV above 65 C because the input pair dropped into triode.

The fix was an NMOS input pair on a and b directly with a PMOS mirror load (w=2u l=2u at 2.5 uA) that runs at the same current density as the core mirror, so the load diode tracks vg. The offset is now below 0.8 mV from -40 to 125 C at tt, ss and ff (scratch DC temperature sweeps at 1.2, 1.14 and 1.26 V).
