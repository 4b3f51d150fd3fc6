# VCO: two netlist forms that ngspice rejects

## Fractional finger count

A scratch deck computed `ng` from a width parameter and passed `ng=0.12` to `sg13_lv_nmos`. ngspice ended with a segmentation fault (exit 139) and an empty log in run `vco_ac`. You must give every device an integer `ng`, and the cell now uses fixed values only.

## Multiplier on a subcircuit with no parameters

The band bank was first written as `Xbit3 ... vco_bit m=8`, with `vco_bit` containing instances of `vco_inv`, which takes no parameters. ngspice passed `m` down to those instances and stopped with "Mismatch: 0 formal but 1 actual params" (run `vco_smoke`). The bit subcircuit now takes a `units` parameter that sets `m` on its own capacitors, switch, resistors and wire loads, and its inverters have a fixed size.
