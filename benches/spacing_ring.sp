ring period at dither 0 and then at dither 3
.options method=trap

* Enable at 1 ns, dither 0 until the bias has settled and one window has passed, then dither 3
* for a second window.
.param ring_start=100n ring_window=80n
.param dither_at={ring_start + ring_window}
.csparam ring_stop={ring_start + 2*ring_window}

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vd0 dither0 0 pwl(0 0 {dither_at} 0 {dither_at + 0.1n} {vdd})
vd1 dither1 0 pwl(0 0 {dither_at} 0 {dither_at + 0.1n} {vdd})

* ring, clk loaded as in the ring bench
xdut en dither0 dither1 clk vdd 0 ring
xcclk clk 0 cap_cmim w=12.73u l=12.73u

.control
set filetype=binary
echo "progress: ring to $&ring_stop s"
tran 10p $&ring_stop 0 50p
write ring.raw v(clk) v(vdd)
.endc
.end
