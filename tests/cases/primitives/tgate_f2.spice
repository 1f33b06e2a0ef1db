* transmission gate, nfet W 1 um and pfet W 2 um a finger, L 0.15 um, two fingers each
.subckt tgate_f2 A B EN EN_B VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XMP A EN_B B VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
.ends
