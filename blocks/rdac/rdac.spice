* rdac: written by blocks/rdac/netlist.py from the sizing numbers; do not edit
.subckt rdac VREFP VREFN EN EN_B OUTP OUTN SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SPB16 SP17 SPB17 SP18 SPB18 SP19 SPB19 SPB20 SPB21 SPB22 SPB23 SPB24 SPB25 SPB26 SPB27 SPB28 SPB29 SPB30 SPB31 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SNB16 SN17 SNB17 SN18 SNB18 SN19 SNB19 SNB20 SNB21 SNB22 SNB23 SNB24 SNB25 SNB26 SNB27 SNB28 SNB29 SNB30 SNB31 VDDA VSS
* string, tap 0 at VREFN's end
XR0 T0 T1 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR4 T4 T5 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR5 T5 T6 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR6 T6 T7 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR7 T7 T8 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR8 T8 T9 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR9 T9 T10 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR10 T10 T11 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR11 T11 T12 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR12 T12 T13 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR13 T13 T14 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR14 T14 T15 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR15 T15 T16 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR16 T16 T17 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR17 T17 T18 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR18 T18 T19 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR19 T19 T20 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR20 T20 T21 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR21 T21 T22 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR22 T22 T23 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR23 T23 T24 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR24 T24 T25 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR25 T25 T26 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR26 T26 T27 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR27 T27 T28 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR28 T28 T29 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR29 T29 T30 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR30 T30 T31 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XR31 T31 T32 VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XRD0 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=9.9
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=9.9
* power-down switches
XMEN T0 EN VREFN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15
XMENB T32 EN_B VREFP VDDA sky130_fd_pr__pfet_01v8 W=160 L=0.25
* tap switches onto OUTP
XMSP1 OUTP SP1 T1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP2 OUTP SP2 T2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP3 OUTP SP3 T3 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP4 OUTP SP4 T4 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP5 OUTP SP5 T5 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP6 OUTP SP6 T6 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP7 OUTP SP7 T7 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP8 OUTP SP8 T8 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP9 OUTP SP9 T9 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP10 OUTP SP10 T10 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP11 OUTP SP11 T11 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP12 OUTP SP12 T12 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP13 OUTP SP13 T13 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP14 OUTP SP14 T14 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP15 OUTP SP15 T15 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSP16 OUTP SP16 T16 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSPB16 OUTP SPB16 T16 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSP17 OUTP SP17 T17 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSPB17 OUTP SPB17 T17 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSP18 OUTP SP18 T18 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSPB18 OUTP SPB18 T18 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSP19 OUTP SP19 T19 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSPB19 OUTP SPB19 T19 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSPB20 OUTP SPB20 T20 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB21 OUTP SPB21 T21 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB22 OUTP SPB22 T22 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB23 OUTP SPB23 T23 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB24 OUTP SPB24 T24 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB25 OUTP SPB25 T25 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB26 OUTP SPB26 T26 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB27 OUTP SPB27 T27 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB28 OUTP SPB28 T28 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB29 OUTP SPB29 T29 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB30 OUTP SPB30 T30 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSPB31 OUTP SPB31 T31 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
* tap switches onto OUTN
XMSN1 OUTN SN1 T1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN2 OUTN SN2 T2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN3 OUTN SN3 T3 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN4 OUTN SN4 T4 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN5 OUTN SN5 T5 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN6 OUTN SN6 T6 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN7 OUTN SN7 T7 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN8 OUTN SN8 T8 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN9 OUTN SN9 T9 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN10 OUTN SN10 T10 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN11 OUTN SN11 T11 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN12 OUTN SN12 T12 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN13 OUTN SN13 T13 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN14 OUTN SN14 T14 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN15 OUTN SN15 T15 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMSN16 OUTN SN16 T16 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSNB16 OUTN SNB16 T16 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSN17 OUTN SN17 T17 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSNB17 OUTN SNB17 T17 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSN18 OUTN SN18 T18 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSNB18 OUTN SNB18 T18 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSN19 OUTN SN19 T19 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMSNB19 OUTN SNB19 T19 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15
XMSNB20 OUTN SNB20 T20 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB21 OUTN SNB21 T21 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB22 OUTN SNB22 T22 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB23 OUTN SNB23 T23 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB24 OUTN SNB24 T24 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB25 OUTN SNB25 T25 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB26 OUTN SNB26 T26 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB27 OUTN SNB27 T27 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB28 OUTN SNB28 T28 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB29 OUTN SNB29 T29 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB30 OUTN SNB30 T30 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
XMSNB31 OUTN SNB31 T31 VDDA sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
.ends rdac
