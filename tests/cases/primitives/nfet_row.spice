* two nfets side by side at the row pitch inside a p guard ring: W 1 um x 2 fingers, then W 2 um x 1 finger
.subckt nfet_row D1 G1 S1 D2 G2 S2 VSS
XM1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XM2 D2 G2 S2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
.ends
