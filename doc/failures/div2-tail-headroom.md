# div2: core tail in triode

In the first bias scheme the clock gates took their DC level from the ibias pin, with 4 kOhm of rppd between the pin and the diode to lift the pin above the tail gate. The pin then sat at 0.75 V, and the tail node of the latch settled at only 0.09 V. The tail ran in triode and gave about 1.8 mA per latch instead of 3 mA (scratch run `div_dbg` at tt). The pin could not be raised further because it must stay between 0.4 and 0.8 V.

The clock bias now has its own branch. A unit NMOS mirror pulls 50 uA from a PMOS diode, and the PMOS mirror sends 50 uA into 7 kOhm of rppd above a unit diode, which gives 0.86 V at the clock gates. The ibias pin keeps only the diode and sits at 0.55 V. The core tail still runs at about 0.2 V Vds and lost current to channel-length modulation (0.76 mA from 20 units), so it now has 26 units for 1 mA.
