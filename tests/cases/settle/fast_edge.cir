Falling RC step of 0.45 V, tau 10 ps, late in the record
vin in 0 pulse(1.35 0.9 10u 1f 1f 1u 2u)
r1 in out 1k
c1 out 0 10f
.control
set num_threads=1
tran 10n 10.2u
set wr_singlescale
set wr_vecnames
wrdata fast_edge.txt v(out)
.endc
.end
