rc step for the wrdata reader cases
* Run with "ngspice -b rc_wrdata.sp" in this folder to remake rc_paired.txt and rc_single.txt.
v1 in 0 pulse(0 1 0.2n 50p 50p 0.45n 1n)
r1 in out 1k
c1 out 0 100f
.options method=trap
.control
set num_threads=1
tran 10p 3n 0 50p
wrdata rc_paired.txt v(in) v(out)
set wr_singlescale
wrdata rc_single.txt v(in) v(out)
.endc
.end
