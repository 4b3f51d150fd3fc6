# Lock-window delay line too slow and inverting

The first delay line for the lock window used seven inverters with l = 0.5 um, each loaded with a 24 fF MIM capacitor. The scratch run at tt showed the delayed ref 4.05 ns after the ref edge, and the odd stage count inverted it, so the lock flop sampled on the wrong edge. Cutting the load to 6 fF still gave 1.75 ns. The line now has four slow stages with 6 fF loads and two plain inverters, which gives 1.16 ns from the ref pin and keeps the polarity.
