# Selector: data pin over 6 fF

## What failed
The first input sizes (data NMOS 1.4 um, data PMOS 2.2 um, both at 0.13 um) read 7.25 fF on an
enabled pin and 5.76 fF on a disabled one at tt, against at most 6 fF.

## Cause
A 0.13 um gate at this bias carries about 1.8 fF a micrometre, and an enabled input adds the
Miller charge of its drains, which swing against the pin. The PMOS had been sized to balance the
edges rather than for matching, and its mismatch is the smaller of the two.

## Fix
The data devices were cut to 2.8 um of gate in all. With 1.2 um of NMOS (twice the area of a
0.7/0.13 um device) and 1.4 um of PMOS the pin read 5.80 fF enabled at tt, sample 1, but x no
longer reached the rail at ss_hot (selector-ss-hot-swing.md). The cell keeps 1.0 um of NMOS and
1.8 um of PMOS, four instances a side. In the selector bench, sample 1, it reads 6.12 fF at tt,
5.91 fF at ss_hot and 6.37 fF at ff_cold, so the row is still missed at tt and ff_cold
(selector-rows-out-of-reach.md).

## Run
Scratch deck `build/selector/quick/qmm.sp` at tt, seed 1; the figure is the one that
`benches/selector_mismatch.sp` prints (charge of a 40 ps full-swing edge).
