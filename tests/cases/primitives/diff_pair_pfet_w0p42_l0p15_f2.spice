* common-centroid pfet pair at W 0.42 um a finger, L 0.15 um, 2 fingers each, one dummy at each end
.subckt diff_pair_pfet_w0p42_l0p15_f2 GA GB DA DB S B
XMA DA GA S B sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2
XMB DB GB S B sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2
.ends
