Two comparator cycles from PWL sources: a 1 decided 6.251 ns after the clock, then a 0 after 6.249 ns
vclk clk 0 pulse(0 1.8 10n 50p 50p 12.45n 25n)
vx x 0 pwl(0 1.8 15.9n 1.8 16n 0 22.55n 0 22.65n 1.8)
vy y 0 pwl(0 1.8 40.9n 1.8 41n 0 47.55n 0 47.65n 1.8)
voutp outp 0 pwl(0 0 16.226n 0 16.326n 1.8 41.334n 1.8 41.434n 0)
voutn outn 0 pwl(0 1.8 16.286n 1.8 16.386n 0 41.224n 0 41.324n 1.8)
vq q 0 pwl(0 0 22.8n 0 22.9n 1.8 47.8n 1.8 47.9n 0)
.control
set num_threads=1
tran 1n 50n 0 1n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata decision.txt v(clk) v(outp) v(outn) v(x) v(y) v(q)
.endc
.end
