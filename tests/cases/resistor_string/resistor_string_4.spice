* resistor_string_4: written by tests/cases/resistor_string/schematic.py; do not edit
.subckt resistor_string_4 T0 T1 T2 T3 T4 DUM VSS
XR0 T0 T1 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_1p41 L=10
XRD0 DUM DUM VSS sky130_fd_pr__res_high_po_1p41 L=10
XRD1 DUM DUM VSS sky130_fd_pr__res_high_po_1p41 L=10
.ends resistor_string_4
