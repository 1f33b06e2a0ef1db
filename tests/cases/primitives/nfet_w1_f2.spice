* nfet at W 1 um a finger, L 0.15 um, 2 finger(s), one dummy at each end
.subckt nfet_w1_f2 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
.ends
