** the comparator with an input pair of half the sized width
.subckt comparator INP INN CLK OUTP OUTN VDDD VSS
XMIP P INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=16 nf=4 m=1
XMIN Q INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=16 nf=4 m=1
XMT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1
.ends
