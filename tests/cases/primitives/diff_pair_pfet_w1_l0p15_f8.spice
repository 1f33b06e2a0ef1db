* common-centroid pfet pair at W 1 um a finger, L 0.15 um, 8 fingers each, one dummy at each end
.subckt diff_pair_pfet_w1_l0p15_f8 GA GB DA DB S B
XMA DA GA S B sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8
XMB DB GB S B sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8
.ends
