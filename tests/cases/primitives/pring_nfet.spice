* nfet at W 1 um a finger, L 0.15 um, 2 fingers, inside a p guard ring that is its body tap
.subckt pring_nfet D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
.ends
