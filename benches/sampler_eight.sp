eight sampler decision instants, each on its own buffer's edges
.options method=trap
.param freq=1.6g amp=0.098 ramp=1n
.param load=3.9u

* The runner sets stop and writes the clock sources (vcrk, vcfk of sampler k) and the last run's
* operating point as a nodeset into tests.spice beside the deck, rising data tests on vcrk and
* falling data tests on vcfk in series with it.

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* common mode from a divider like the interpolator's own bias generator
xrtop vdda cm 0 rhigh w=0.5u l=27u b=0
xrbottom cm 0 0 rhigh w=0.5u l=9u b=0

* one sine pair, and each buffer input behind its own interpolator-like output network
bsp sp 0 v = 0.9 + amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
bsn sn 0 v = 0.9 - amp*(time < ramp ? 0.5*(1-cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)

* buffers at mid code 32, each output loaded to 50 fF with its sampler's data pin
vt5 t5 0 {vdd}
rsp0 sp cp0 200
rsn0 sn cn0 200
xcp0 cp0 ip0 cap_cmim w=8u l=8u
xcn0 cn0 in0 cap_cmim w=8u l=8u
xrbp0 ip0 cm 0 rhigh w=0.5u l=30u b=0
xrbn0 in0 cm 0 rhigh w=0.5u l=30u b=0
xcwp0 ip0 0 cparasitic c=10f
xcwn0 in0 0 cparasitic c=10f
xbuf0 ip0 in0 d0 0 0 0 0 0 t5 vdd 0 buffer
xload0 d0 0 cap_cmim w={load} l={load}

rsp1 sp cp1 200
rsn1 sn cn1 200
xcp1 cp1 ip1 cap_cmim w=8u l=8u
xcn1 cn1 in1 cap_cmim w=8u l=8u
xrbp1 ip1 cm 0 rhigh w=0.5u l=30u b=0
xrbn1 in1 cm 0 rhigh w=0.5u l=30u b=0
xcwp1 ip1 0 cparasitic c=10f
xcwn1 in1 0 cparasitic c=10f
xbuf1 ip1 in1 d1 0 0 0 0 0 t5 vdd 0 buffer
xload1 d1 0 cap_cmim w={load} l={load}

rsp2 sp cp2 200
rsn2 sn cn2 200
xcp2 cp2 ip2 cap_cmim w=8u l=8u
xcn2 cn2 in2 cap_cmim w=8u l=8u
xrbp2 ip2 cm 0 rhigh w=0.5u l=30u b=0
xrbn2 in2 cm 0 rhigh w=0.5u l=30u b=0
xcwp2 ip2 0 cparasitic c=10f
xcwn2 in2 0 cparasitic c=10f
xbuf2 ip2 in2 d2 0 0 0 0 0 t5 vdd 0 buffer
xload2 d2 0 cap_cmim w={load} l={load}

rsp3 sp cp3 200
rsn3 sn cn3 200
xcp3 cp3 ip3 cap_cmim w=8u l=8u
xcn3 cn3 in3 cap_cmim w=8u l=8u
xrbp3 ip3 cm 0 rhigh w=0.5u l=30u b=0
xrbn3 in3 cm 0 rhigh w=0.5u l=30u b=0
xcwp3 ip3 0 cparasitic c=10f
xcwn3 in3 0 cparasitic c=10f
xbuf3 ip3 in3 d3 0 0 0 0 0 t5 vdd 0 buffer
xload3 d3 0 cap_cmim w={load} l={load}

rsp4 sp cp4 200
rsn4 sn cn4 200
xcp4 cp4 ip4 cap_cmim w=8u l=8u
xcn4 cn4 in4 cap_cmim w=8u l=8u
xrbp4 ip4 cm 0 rhigh w=0.5u l=30u b=0
xrbn4 in4 cm 0 rhigh w=0.5u l=30u b=0
xcwp4 ip4 0 cparasitic c=10f
xcwn4 in4 0 cparasitic c=10f
xbuf4 ip4 in4 d4 0 0 0 0 0 t5 vdd 0 buffer
xload4 d4 0 cap_cmim w={load} l={load}

rsp5 sp cp5 200
rsn5 sn cn5 200
xcp5 cp5 ip5 cap_cmim w=8u l=8u
xcn5 cn5 in5 cap_cmim w=8u l=8u
xrbp5 ip5 cm 0 rhigh w=0.5u l=30u b=0
xrbn5 in5 cm 0 rhigh w=0.5u l=30u b=0
xcwp5 ip5 0 cparasitic c=10f
xcwn5 in5 0 cparasitic c=10f
xbuf5 ip5 in5 d5 0 0 0 0 0 t5 vdd 0 buffer
xload5 d5 0 cap_cmim w={load} l={load}

rsp6 sp cp6 200
rsn6 sn cn6 200
xcp6 cp6 ip6 cap_cmim w=8u l=8u
xcn6 cn6 in6 cap_cmim w=8u l=8u
xrbp6 ip6 cm 0 rhigh w=0.5u l=30u b=0
xrbn6 in6 cm 0 rhigh w=0.5u l=30u b=0
xcwp6 ip6 0 cparasitic c=10f
xcwn6 in6 0 cparasitic c=10f
xbuf6 ip6 in6 d6 0 0 0 0 0 t5 vdd 0 buffer
xload6 d6 0 cap_cmim w={load} l={load}

rsp7 sp cp7 200
rsn7 sn cn7 200
xcp7 cp7 ip7 cap_cmim w=8u l=8u
xcn7 cn7 in7 cap_cmim w=8u l=8u
xrbp7 ip7 cm 0 rhigh w=0.5u l=30u b=0
xrbn7 in7 cm 0 rhigh w=0.5u l=30u b=0
xcwp7 ip7 0 cparasitic c=10f
xcwn7 in7 0 cparasitic c=10f
xbuf7 ip7 in7 d7 0 0 0 0 0 t5 vdd 0 buffer
xload7 d7 0 cap_cmim w={load} l={load}

* clocks with the ring's edges through 100 Ohm
.include tests.spice
rclock0 cs0 clk0 100
rclock1 cs1 clk1 100
rclock2 cs2 clk2 100
rclock3 cs3 clk3 100
rclock4 cs4 clk4 100
rclock5 cs5 clk5 100
rclock6 cs6 clk6 100
rclock7 cs7 clk7 100

* samplers, each q loaded by a flop input and its wire; set and reset nodes (sd, sr) are saved
* too, to tell a test that the latch resolved from one it left to the last level
xsampler0 d0 clk0 q0 vdd 0 sampler
xcq0 q0 0 cap_cmim w=3u l=3u
xsampler1 d1 clk1 q1 vdd 0 sampler
xcq1 q1 0 cap_cmim w=3u l=3u
xsampler2 d2 clk2 q2 vdd 0 sampler
xcq2 q2 0 cap_cmim w=3u l=3u
xsampler3 d3 clk3 q3 vdd 0 sampler
xcq3 q3 0 cap_cmim w=3u l=3u
xsampler4 d4 clk4 q4 vdd 0 sampler
xcq4 q4 0 cap_cmim w=3u l=3u
xsampler5 d5 clk5 q5 vdd 0 sampler
xcq5 q5 0 cap_cmim w=3u l=3u
xsampler6 d6 clk6 q6 vdd 0 sampler
xcq6 q6 0 cap_cmim w=3u l=3u
xsampler7 d7 clk7 q7 vdd 0 sampler
xcq7 q7 0 cap_cmim w=3u l=3u

.tran 2p {stop} 0 5p
.control
set filetype=binary
run
write sampler.raw v(clk0) v(d0) v(q0) v(xsampler0.sd) v(xsampler0.sr) v(clk1) v(d1) v(q1) v(xsampler1.sd) v(xsampler1.sr) v(clk2) v(d2) v(q2) v(xsampler2.sd) v(xsampler2.sr) v(clk3) v(d3) v(q3) v(xsampler3.sd) v(xsampler3.sr) v(clk4) v(d4) v(q4) v(xsampler4.sd) v(xsampler4.sr) v(clk5) v(d5) v(q5) v(xsampler5.sd) v(xsampler5.sr) v(clk6) v(d6) v(q6) v(xsampler6.sd) v(xsampler6.sr) v(clk7) v(d7) v(q7) v(xsampler7.sd) v(xsampler7.sr) v(vdd)
.endc
.end
