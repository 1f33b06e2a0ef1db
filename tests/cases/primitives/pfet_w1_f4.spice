* pfet at W 1 um a finger, L 0.15 um, 4 finger(s), one dummy at each end
.subckt pfet_w1_f4 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4
.ends
