* common-centroid nfet pair at W 2 um a finger, L 0.5 um, 4 fingers each, one dummy at each end
.subckt diff_pair_nfet_w2_l0p5_f4 GA GB DA DB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XMB DB GB S B sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
.ends
