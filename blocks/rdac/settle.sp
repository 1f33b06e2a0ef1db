* rdac_settle: written by blocks/rdac/bench.py from the sizing numbers; do not edit
.param vdd=1.8
.param crest=5235f
.param cwire=20f

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFP vrefp 0 {vdd}
VREFN vrefn 0 0
VCM vcm 0 {vdd/2}

* STRING ENABLE
VEN en 0 PWL(0n 0 5n 0 5.1n {vdd} 105n {vdd} 105.1n 0 155n 0 155.1n {vdd} 255n {vdd} 255.1n 0 265n 0 265.1n {vdd} 465n {vdd} 465.1n 0 475n 0 475.1n {vdd} 675n {vdd} 675.1n 0)
VENB en_b 0 PWL(0n {vdd} 5n {vdd} 5.1n 0 105n 0 105.1n {vdd} 155n {vdd} 155.1n 0 255n 0 255.1n {vdd} 265n {vdd} 265.1n 0 465n 0 465.1n {vdd} 475n {vdd} 475.1n 0 675n 0 675.1n {vdd})

* TAP SELECTS
VSP1 sp1 0 PWL(0n 0)
VSP2 sp2 0 PWL(0n 0)
VSP3 sp3 0 PWL(0n 0)
VSP4 sp4 0 PWL(0n 0)
VSP5 sp5 0 PWL(0n 0)
VSP6 sp6 0 PWL(0n 0)
VSP7 sp7 0 PWL(0n 0)
VSP8 sp8 0 PWL(0n 0 5n 0 5.1n {vdd} 105n {vdd} 105.1n 0)
VSP9 sp9 0 PWL(0n 0)
VSP10 sp10 0 PWL(0n 0)
VSP11 sp11 0 PWL(0n 0)
VSP12 sp12 0 PWL(0n 0)
VSP13 sp13 0 PWL(0n 0)
VSP14 sp14 0 PWL(0n 0 265n 0 265.1n {vdd} 365n {vdd} 365.1n 0)
VSP15 sp15 0 PWL(0n 0 365n 0 365.1n {vdd} 465n {vdd} 465.1n 0)
VSP16 sp16 0 PWL(0n {vdd} 4n {vdd} 4.1n 0 106n 0 106.1n {vdd} 154n {vdd} 154.1n 0 256n 0 256.1n {vdd} 264n {vdd} 264.1n 0 466n 0 466.1n {vdd} 474n {vdd} 474.1n 0)
VSPB16 spb16 0 PWL(0n 0 4n 0 4.1n {vdd} 106n {vdd} 106.1n 0 154n 0 154.1n {vdd} 256n {vdd} 256.1n 0 264n 0 264.1n {vdd} 466n {vdd} 466.1n 0 474n 0 474.1n {vdd})
VSP17 sp17 0 PWL(0n 0)
VSPB17 spb17 0 PWL(0n {vdd})
VSP18 sp18 0 PWL(0n 0)
VSPB18 spb18 0 PWL(0n {vdd})
VSP19 sp19 0 PWL(0n 0)
VSPB19 spb19 0 PWL(0n {vdd})
VSPB20 spb20 0 PWL(0n {vdd} 575n {vdd} 575.1n 0 675n 0 675.1n {vdd})
VSPB21 spb21 0 PWL(0n {vdd})
VSPB22 spb22 0 PWL(0n {vdd})
VSPB23 spb23 0 PWL(0n {vdd})
VSPB24 spb24 0 PWL(0n {vdd} 155n {vdd} 155.1n 0 255n 0 255.1n {vdd} 475n {vdd} 475.1n 0 575n 0 575.1n {vdd})
VSPB25 spb25 0 PWL(0n {vdd})
VSPB26 spb26 0 PWL(0n {vdd})
VSPB27 spb27 0 PWL(0n {vdd})
VSPB28 spb28 0 PWL(0n {vdd})
VSPB29 spb29 0 PWL(0n {vdd})
VSPB30 spb30 0 PWL(0n {vdd})
VSPB31 spb31 0 PWL(0n {vdd})
VSN1 sn1 0 PWL(0n 0)
VSN2 sn2 0 PWL(0n 0)
VSN3 sn3 0 PWL(0n 0)
VSN4 sn4 0 PWL(0n 0)
VSN5 sn5 0 PWL(0n 0)
VSN6 sn6 0 PWL(0n 0)
VSN7 sn7 0 PWL(0n 0)
VSN8 sn8 0 PWL(0n 0 155n 0 155.1n {vdd} 255n {vdd} 255.1n 0 475n 0 475.1n {vdd} 575n {vdd} 575.1n 0)
VSN9 sn9 0 PWL(0n 0)
VSN10 sn10 0 PWL(0n 0)
VSN11 sn11 0 PWL(0n 0)
VSN12 sn12 0 PWL(0n 0 575n 0 575.1n {vdd} 675n {vdd} 675.1n 0)
VSN13 sn13 0 PWL(0n 0)
VSN14 sn14 0 PWL(0n 0)
VSN15 sn15 0 PWL(0n 0)
VSN16 sn16 0 PWL(0n {vdd} 4n {vdd} 4.1n 0 106n 0 106.1n {vdd} 154n {vdd} 154.1n 0 256n 0 256.1n {vdd} 264n {vdd} 264.1n 0 466n 0 466.1n {vdd} 474n {vdd} 474.1n 0)
VSNB16 snb16 0 PWL(0n 0 4n 0 4.1n {vdd} 106n {vdd} 106.1n 0 154n 0 154.1n {vdd} 256n {vdd} 256.1n 0 264n 0 264.1n {vdd} 466n {vdd} 466.1n 0 474n 0 474.1n {vdd})
VSN17 sn17 0 PWL(0n 0 365n 0 365.1n {vdd} 465n {vdd} 465.1n 0)
VSNB17 snb17 0 PWL(0n {vdd} 365n {vdd} 365.1n 0 465n 0 465.1n {vdd})
VSN18 sn18 0 PWL(0n 0 265n 0 265.1n {vdd} 365n {vdd} 365.1n 0)
VSNB18 snb18 0 PWL(0n {vdd} 265n {vdd} 265.1n 0 365n 0 365.1n {vdd})
VSN19 sn19 0 PWL(0n 0)
VSNB19 snb19 0 PWL(0n {vdd})
VSNB20 snb20 0 PWL(0n {vdd})
VSNB21 snb21 0 PWL(0n {vdd})
VSNB22 snb22 0 PWL(0n {vdd})
VSNB23 snb23 0 PWL(0n {vdd})
VSNB24 snb24 0 PWL(0n {vdd} 5n {vdd} 5.1n 0 105n 0 105.1n {vdd})
VSNB25 snb25 0 PWL(0n {vdd})
VSNB26 snb26 0 PWL(0n {vdd})
VSNB27 snb27 0 PWL(0n {vdd})
VSNB28 snb28 0 PWL(0n {vdd})
VSNB29 snb29 0 PWL(0n {vdd})
VSNB30 snb30 0 PWL(0n {vdd})
VSNB31 snb31 0 PWL(0n {vdd})

* DEVICE
XDUT vrefp vrefn en en_b outp outn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 spb16 sp17 spb17 sp18 spb18 sp19 spb19 spb20 spb21 spb22 spb23 spb24 spb25 spb26 spb27 spb28 spb29 spb30 spb31 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 snb16 sn17 snb17 sn18 snb18 sn19 snb19 snb20 snb21 snb22 snb23 snb24 snb25 snb26 snb27 snb28 snb29 snb30 snb31 vdda 0 rdac

* LOAD: LSB unit in series with the rest of its array, and the bottom plate's wiring
XCoutp ctopp outp sky130_fd_pr__cap_mim_m3_2 W=4 L=4
CRoutp ctopp 0 {crest}
RBoutp ctopp vcm 1G
CWoutp outp 0 {cwire}
SHoutp outp vcm hold 0 hold_switch
XCoutn ctopn outn sky130_fd_pr__cap_mim_m3_2 W=4 L=4
CRoutn ctopn 0 {crest}
RBoutn ctopn vcm 1G
CWoutn outn 0 {cwire}
SHoutn outn vcm hold 0 hold_switch
VHOLD hold 0 PWL(0n {vdd} 4n {vdd} 4.1n 0 106n 0 106.1n {vdd} 154n {vdd} 154.1n 0 256n 0 256.1n {vdd} 264n {vdd} 264.1n 0 466n 0 466.1n {vdd} 474n {vdd} 474.1n 0)
.model hold_switch sw(vt={vdd/2} vh=0.1 ron=100 roff=1e13)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 100p 680n
wrdata settle.dat v(outp) v(outn) v(xdut.t8) v(xdut.t12) v(xdut.t14) v(xdut.t15) v(xdut.t17) v(xdut.t18) v(xdut.t20) v(xdut.t24)
* string current while off, then while on
meas tran i_off avg i(vrefp) from=1n to=3.5n
meas tran i_on avg i(vrefp) from=95n to=105n
let i_off_na = abs(i_off) * 1e9
let i_on_ua = -i_on * 1e6
print i_off_na i_on_ua
.endc
.end
