** the comparator cut short after the input pair, with no .ends
.subckt comparator INP INN CLK OUTP OUTN VDDD VSS
*.PININFO INP:I INN:I CLK:I OUTP:O OUTN:O VDDD:B VSS:B
XMB1P CLKB CLK VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMIP P INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8 m=1
XMIN Q INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8 m=1
XMT TAIL CK VSS VS
