* RC step for the wrdata reader test
vin in 0 PWL(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 100p 3n 0 10p
linearize v(in) v(out)
wrdata rc_step.txt v(in) v(out)
.endc
.end
