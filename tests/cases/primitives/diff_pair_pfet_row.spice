* a pfet pair (W 1 um, L 0.15 um, 4 fingers each) beside a pfet of W 1 um x 2 fingers at the row offset, inside a guard ring
.subckt diff_pair_pfet_row GA GB DA DB S D1 G1 S1 VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4
XMB DB GB S VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4
XM1 D1 G1 S1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2
.ends
