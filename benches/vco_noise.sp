oscillator device noise held at one bias point of the cycle
* The run gives vp, vn, vs and vct (tank, tail node and centre tap at one phase), vtune, b0 to
* b3, and wp, wn and ws, the impulse sensitivity of outp, outn and the tail node there (rad/pC).
.options sparse

* supply and the bias block that feeds the tail mirror
vsup vdd 0 dc {vdd} ac 1
xbias vdd ibcp ibvco ibdiv2 ibdiv16 vdd 0 bias
xlcp ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldiv2 ibdiv2 ibdiv2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldiv16 ibdiv16 ibdiv16 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control voltage and band code
vtune vctrl 0 dc {vtune}
vb0 band0 0 dc {b0*vdd}
vb1 band1 0 dc {b1*vdd}
vb2 band2 0 dc {b2*vdd}
vb3 band3 0 dc {b3*vdd}

* oscillator with its tank, tail node and centre tap held at the phase's voltages
xvco outp outn vctrl band0 band1 band2 band3 ibvco vdd 0 ct vco
xloadp outp 0 cap_cmim w=5.77u l=5.77u
xloadn outn 0 cap_cmim w=5.77u l=5.77u
vhp outp 0 dc {vp}
vhn outn 0 dc {vn}
vhs xvco.src 0 dc {vs}
vhct ct 0 dc {vct}

* The coil shorts the held tank at DC, so a copy held at the centre tap's voltage carries
* its noise. It is linear, so its noise does not depend on the phase.
xcoil coilp coiln coilct coil
vcp coilp 0 dc {vct}
vcn coiln 0 dc {vct}

* Each holding source carries the noise current that the node would take. Weighted by the
* node's sensitivity and summed, one output gives every generator's phase impulse density.
hp sump 0 vhp {wp}
hn sumn sump vhn {wn}
hs sums sumn vhs {ws}
hcp sumcp sums vcp {wp}
hcn phase sumcp vcn {wn}

.control
set noaskquit
noise v(phase) vsup dec 4 1k 10g 1
setplot noise1
write vco_noise.raw
rusage totcputime
.endc
.end
