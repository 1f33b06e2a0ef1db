* common-centroid nfet pair at W 1 um a finger, L 0.15 um, 2 fingers each, one dummy at each end
.subckt diff_pair_nfet_w1_l0p15_f2 GA GB DA DB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XMB DB GB S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
.ends
