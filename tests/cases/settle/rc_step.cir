RC step of 0.45 V, tau 10 ns
vin in 0 pulse(0.9 1.35 10n 10p 10p 1u 2u)
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 150n 0 0.5n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata rc_step.txt v(out) v(in)
.endc
.end
