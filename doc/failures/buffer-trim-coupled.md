# Offset trim lost its effect behind the coupling capacitors

## What failed
Once the stages were coupled, the first round's trim lost almost all of its range. Steered into the first coupled inverters' inputs (xa, xb), it moved the duty by 0.025 to 0.040 % a code at tt (0.21 V at the pins). Steered into their outputs, it moved the duty by +0.12 and -0.06 % over all 32 codes, and not monotonically. With units four times larger and sixteen units sunk from each input, it reached 51.8 % at code 0 but moved only 0.04 % a code between codes 4 and 28.

## Cause
A dc shift ahead of a stage that is still nearly linear moves only the mean of its output, and the next coupling capacitor removes the mean. Only the part that the stage clips turns into duty, which is why the ends of the code range moved and the middle did not. Without the sinks, the trim's common current also dropped up to 0.23 V across the 80 kOhm feedback resistors and clipped the first inverters.

## Fix
The trim current goes into the second inverters' inputs (ga, gb), where the signal is large enough that the inverter clips it, so a shift there moves the crossings. Code 16 leaves no net current in either node, because sixteen units are sunk from each. The units are 0.36/14 um, which keeps every step under 0.2 % at all three corners (see the note on the trim range).

## Run
`benches/buffer.sp` at tt with the source amplitude of the time, the trim sweep from 2 ns and later from 3.3 ns, and a scratch deck printing the mean and swing of xa, xb, outa and outb at codes 0, 1, 8, 16, 24 and 31.
