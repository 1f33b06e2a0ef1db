* a few lines in the form of an extracted comparator, typed for the report's tests
.subckt comparator INP INN CLK OUTP OUTN VDDD VSS
X0 p INP tail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.3
Cw0 p VSS 10f
Cw1 q VSS 9f
Cw2 p q 0.5f
Cw3 x VSS 8f
Cw4 y VSS 8f
Cw5 INP VSS 6f
Cw6 INN VSS 6f
Cw7 xb VSS 3f
Cw8 yb VSS 3f
Cw9 OUTP VSS 7f
Cw10 OUTN VSS 7f
.ends
