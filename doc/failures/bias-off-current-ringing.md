# Bias off current read from trapezoidal ringing

With en low, the bench first took the maximum output current between 6 and 7 us as the off current. At ff_cold it read 0.53 uA for each output, so bias_startup_ok came out 0, while the supply current in the same window was only 2.4 nA. The output nodes are nearly unloaded when the consumer diodes are off, and the trapezoidal method leaves an undamped alternating current on them that the maximum picks up.

The fix is to average each output current over the window. The off current now reads 1.7 nA in total at ff_cold and 2 nA at tt.
