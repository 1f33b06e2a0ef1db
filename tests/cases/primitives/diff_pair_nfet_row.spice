* an nfet pair (W 1 um, L 0.15 um, 4 fingers each) beside an nfet of W 1 um x 2 fingers at the row offset, inside a guard ring
.subckt diff_pair_nfet_row GA GB DA DB S D1 G1 S1 VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4
XMB DB GB S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4
XM1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
.ends
