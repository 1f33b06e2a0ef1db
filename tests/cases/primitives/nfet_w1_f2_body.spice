* nfet at W 1 um a finger, L 0.15 um, 2 fingers, dummy gates on the body
* The two dummies are off devices from S to S, which LVS keeps, so they are listed.
.subckt nfet_w1_f2_body D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XMD1 S B S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMD2 S B S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
