sampler decision instants on a transistor buffer's edges
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n
.param load=3.9u

* The runner sets stop and writes the clock sources (vcr, vcf) and the last run's operating point
* as a nodeset into tests.spice beside the deck. Each test puts the clock at a planned offset from
* its own data edge, rising data tests on vcr and falling data tests on vcf in series with it.

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* feed each buffer input as an interpolator output, as in the buffer bench
bsp sp 0 v = 0.9 + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bsn sn 0 v = 0.9 - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
rsp sp cp 200
rsn sn cn 200
xcp cp ip cap_cmim w=8u l=8u
xcn cn in cap_cmim w=8u l=8u
xrbp ip cm 0 rhigh w=0.5u l=30u b=0
xrbn in cm 0 rhigh w=0.5u l=30u b=0
xcwp ip 0 cparasitic c=10f
xcwn in 0 cparasitic c=10f

* buffer at mid code 32, its output loaded to 50 fF with the sampler's data pin
vt5 t5 0 {vdd}
xbuf ip in d 0 0 0 0 0 t5 vdd 0 buffer
xload d 0 cap_cmim w={load} l={load}

* clock with the ring's edges through 100 Ohm
.include tests.spice
rclock cs clk 100

* device under test, q loaded by a flop input and its wire. Its set and reset nodes (sd, sr)
* are saved too, to tell a test that the latch resolved from one it left to the last level.
xdut d clk q vdd 0 sampler
xcq q 0 cap_cmim w=3u l=3u

.tran 2p {stop} 0 5p
.control
set filetype=binary
run
write sampler.raw v(clk) v(d) v(q) v(xdut.sd) v(xdut.sr) v(vdd)
.endc
.end
