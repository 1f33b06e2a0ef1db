** the comparator with INP and INN swapped in the port list
.subckt comparator INN INP CLK OUTP OUTN VDDD VSS
XMIP P INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8 m=1
XMIN Q INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8 m=1
XMT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1
.ends
