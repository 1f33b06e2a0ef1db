* transmission gate, nfet W 1 um and pfet W 1 um, L 0.15 um, one finger each
.subckt tgate_f1 A B EN EN_B VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMP A EN_B B VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
.ends
