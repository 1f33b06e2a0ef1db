* two pfets side by side at the row pitch inside an n guard ring: W 1 um x 2 fingers, then W 2 um x 1 finger
.subckt pfet_row D1 G1 S1 D2 G2 S2 VDD
XM1 D1 G1 S1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2
XM2 D2 G2 S2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
.ends
