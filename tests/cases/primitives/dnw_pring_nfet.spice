* nfet at W 1 um a finger, L 0.15 um, 2 fingers, in an isolated p-well: the p guard ring on VSS is its
* body tap, and the deep n-well ring around it is on VDDD
.subckt dnw_pring_nfet D G S VSS VDDD
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
.ends
