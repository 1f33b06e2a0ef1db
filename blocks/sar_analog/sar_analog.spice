* sar_analog: written by blocks/sar_analog/netlist.py; do not edit
.subckt sar_analog CTOPP CTOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VREFP VREFN EN EN_B SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SPB16 SP17 SPB17 SP18 SPB18 SP19 SPB19 SPB20 SPB21 SPB22 SPB23 SPB24 SPB25 SPB26 SPB27 SPB28 SPB29 SPB30 SPB31 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SNB16 SN17 SNB17 SN18 SNB18 SN19 SNB19 SNB20 SNB21 SNB22 SNB23 SNB24 SNB25 SNB26 SNB27 SNB28 SNB29 SNB30 SNB31 VDDA VSS
Xcdac CTOPP CTOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VSS cdac
Xrdac VREFP VREFN EN EN_B BPL BNL SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SPB16 SP17 SPB17 SP18 SPB18 SP19 SPB19 SPB20 SPB21 SPB22 SPB23 SPB24 SPB25 SPB26 SPB27 SPB28 SPB29 SPB30 SPB31 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SNB16 SN17 SNB17 SN18 SNB18 SN19 SNB19 SNB20 SNB21 SNB22 SNB23 SNB24 SNB25 SNB26 SNB27 SNB28 SNB29 SNB30 SNB31 VDDA VSS rdac
.ends sar_analog
