* pfet at W 1 um a finger, L 0.15 um, 2 fingers, inside an n guard ring whose n-well it shares
.subckt nring_pfet D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2
.ends
