* cdac: written by blocks/cdac/netlist.py from blocks/cdac/groups.py; do not edit
.subckt cdac CTOPP CTOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VSS
* P array, top plate CTOPP
XCP6_0 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_1 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_2 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_3 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_4 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_5 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_6 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_7 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_8 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_9 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_10 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_11 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_12 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_13 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_14 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_15 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_16 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_17 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_18 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_19 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_20 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_21 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_22 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_23 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_24 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_25 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_26 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_27 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_28 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_29 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_30 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_31 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_32 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_33 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_34 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_35 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_36 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_37 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_38 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_39 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_40 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_41 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_42 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_43 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_44 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_45 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_46 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_47 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_48 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_49 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_50 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_51 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_52 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_53 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_54 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_55 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_56 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_57 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_58 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_59 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_60 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_61 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_62 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP6_63 CTOPP BP6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_0 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_1 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_2 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_3 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_4 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_5 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_6 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_7 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_8 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_9 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_10 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_11 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_12 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_13 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_14 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_15 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_16 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_17 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_18 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_19 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_20 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_21 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_22 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_23 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_24 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_25 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_26 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_27 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_28 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_29 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_30 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP5_31 CTOPP BP5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_0 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_1 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_2 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_3 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_4 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_5 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_6 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_7 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_8 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_9 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_10 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_11 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_12 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_13 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_14 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP4_15 CTOPP BP4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_0 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_1 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_2 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_3 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_4 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_5 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_6 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP3_7 CTOPP BP3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP2_0 CTOPP BP2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP2_1 CTOPP BP2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP2_2 CTOPP BP2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP2_3 CTOPP BP2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP1_0 CTOPP BP1 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP1_1 CTOPP BP1 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCP0_0 CTOPP BP0 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCPL_0 CTOPP BPL sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_0 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_1 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_2 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_3 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_4 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_5 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_6 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_7 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_8 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_9 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_10 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_11 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_12 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_13 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_14 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_15 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_16 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_17 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_18 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_19 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_20 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_21 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_22 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_23 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_24 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_25 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_26 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_27 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_28 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_29 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_30 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_31 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_32 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_33 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_34 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_35 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_36 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_37 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_38 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_39 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_40 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_41 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_42 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_43 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_44 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_45 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_46 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_47 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_48 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_49 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_50 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDP_51 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
* N array, top plate CTOPN
XCN6_0 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_1 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_2 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_3 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_4 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_5 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_6 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_7 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_8 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_9 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_10 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_11 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_12 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_13 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_14 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_15 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_16 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_17 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_18 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_19 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_20 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_21 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_22 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_23 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_24 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_25 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_26 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_27 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_28 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_29 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_30 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_31 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_32 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_33 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_34 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_35 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_36 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_37 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_38 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_39 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_40 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_41 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_42 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_43 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_44 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_45 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_46 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_47 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_48 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_49 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_50 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_51 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_52 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_53 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_54 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_55 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_56 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_57 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_58 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_59 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_60 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_61 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_62 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN6_63 CTOPN BN6 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_0 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_1 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_2 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_3 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_4 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_5 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_6 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_7 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_8 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_9 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_10 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_11 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_12 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_13 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_14 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_15 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_16 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_17 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_18 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_19 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_20 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_21 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_22 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_23 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_24 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_25 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_26 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_27 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_28 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_29 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_30 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN5_31 CTOPN BN5 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_0 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_1 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_2 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_3 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_4 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_5 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_6 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_7 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_8 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_9 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_10 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_11 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_12 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_13 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_14 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN4_15 CTOPN BN4 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_0 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_1 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_2 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_3 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_4 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_5 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_6 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN3_7 CTOPN BN3 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN2_0 CTOPN BN2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN2_1 CTOPN BN2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN2_2 CTOPN BN2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN2_3 CTOPN BN2 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN1_0 CTOPN BN1 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN1_1 CTOPN BN1 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCN0_0 CTOPN BN0 sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XCNL_0 CTOPN BNL sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_0 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_1 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_2 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_3 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_4 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_5 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_6 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_7 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_8 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_9 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_10 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_11 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_12 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_13 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_14 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_15 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_16 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_17 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_18 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_19 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_20 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_21 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_22 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_23 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_24 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_25 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_26 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_27 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_28 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_29 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_30 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_31 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_32 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_33 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_34 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_35 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_36 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_37 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_38 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_39 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_40 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_41 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_42 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_43 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_44 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_45 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_46 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_47 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_48 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_49 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_50 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
XDN_51 VSS VSS sky130_fd_pr__cap_mim_m3_2 W=4 L=4
.ends cdac
