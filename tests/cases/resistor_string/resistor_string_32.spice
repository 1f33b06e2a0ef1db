* resistor_string_32: written by tests/cases/resistor_string/schematic.py; do not edit
.subckt resistor_string_32 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 DUM VSS
XR0 T0 T1 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR4 T4 T5 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR5 T5 T6 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR6 T6 T7 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR7 T7 T8 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR8 T8 T9 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR9 T9 T10 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR10 T10 T11 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR11 T11 T12 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR12 T12 T13 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR13 T13 T14 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR14 T14 T15 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR15 T15 T16 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR16 T16 T17 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR17 T17 T18 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR18 T18 T19 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR19 T19 T20 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR20 T20 T21 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR21 T21 T22 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR22 T22 T23 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR23 T23 T24 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR24 T24 T25 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR25 T25 T26 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR26 T26 T27 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR27 T27 T28 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR28 T28 T29 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR29 T29 T30 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR30 T30 T31 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR31 T31 T32 VSS sky130_fd_pr__res_high_po_1p41 L=10
XRD0 DUM DUM VSS sky130_fd_pr__res_high_po_1p41 L=10
XRD1 DUM DUM VSS sky130_fd_pr__res_high_po_1p41 L=10
.ends resistor_string_32
