rc step for the wrdata reader
vin in 0 pwl 0 0 1n 0 2n 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 10n
wrdata rc_step.dat v(in) v(out)
.endc
.end
