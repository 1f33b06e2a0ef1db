* two transmission gates side by side at the row offset: nfet W 1 um, pfet W 2 um a finger,
* L 0.15 um, two fingers then one finger; their supply taps are joined
.subckt tgate_row A1 B1 EN1 EN_B1 A2 B2 EN2 EN_B2 VDD VSS
XMN1 A1 EN1 B1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XMP1 A1 EN_B1 B1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XMN2 A2 EN2 B2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMP2 A2 EN_B2 B2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
.ends
