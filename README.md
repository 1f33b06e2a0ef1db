# domino-cells

domino is a Python library of laygo2 layout primitives for SKY130 that draws matched analog structures on fixed grids, so that their matching holds by construction. We use it to build the core of a 12-bit, 2 MS/s SAR ADC with a hybrid DAC: an 8-bit MIM capacitor DAC decides the eight MSBs with VCM-based switching, and a 32-segment resistor string drives one LSB capacitor for the last four bits. Every cell is signed off after extraction, over corners and mismatch. The charge-pump PLL that clocks the core comes next, from the same primitives.

The first cell is the capacitor DAC (cdac). Each side holds 128 units of sky130_fd_pr__cap_mim_m3_2 in an 8 x 16 common-centroid block, with groups of 64, 32, 16, 8, 4, 2 and 1 units and one LSB unit, inside one ring of dummies. The top plates of a side are joined on met5, with a grounded met5 shield on the track either side of every strap. Each unit's bottom plate drops through via3 to a met3 track under its column, and the tracks end on met4 buses below the array. The unit is sized in domino.sizing (doc/sizing.md) and the extraction is compared with that budget in doc/cdac.md.

The second cell is the resistor DAC (rdac). It is a string of 32 sky130_fd_pr__res_high_po_1p41 segments, 9.90 um long, between VREFP and VREFN, with one dummy bar at each end. The two halves of the string are interleaved (segments 0, 31, 1, 30 and so on from left to right), so each half's centroid and tap 16 sit at the middle of the row. Every tap reaches both outputs through one-hot switches chosen by tap voltage: nfets on taps 1 to 15, transmission gates on taps 16 to 19 and pfets on taps 20 to 31. A pfet at the top and an nfet at the bottom of the string take its current to zero while it is off. The nfets sit in rows inside p+ rings next to the string, the pfets in rows inside n-well rings beyond them, and a p+ ring to VSS surrounds the cell. The settling figures are compared with the sizing in doc/rdac.md.

| rdac pin | Use |
|---|---|
| VREFP, VREFN | ends of the string |
| EN, EN_B | string on (EN high, EN_B low) |
| OUTP, OUTN | to the LSB capacitors of the P and N arrays |
| SP<t>, SN<t> | nfet gate, high connects tap t to OUTP or OUTN |
| SPB<t>, SNB<t> | pfet gate, low connects tap t to OUTP or OUTN |
| VDDA, VSS | n-well rings, substrate and p+ rings |

A code k selects tap k on OUTP and tap 32 - k on OUTN. The logic must keep to these rules:

- EN rises at the start of cycle 12. EN stays high and the last taps stay selected until the bit-0 decision is captured on the falling edge of the next conversion's cycle 0, since bit 0 is compared at that cycle's rising edge.
- The LSB capacitor's own VCM switch opens before the first tap select of cycle 12 (break before make), and closes again when the string is switched off.
- While the string is off, tap 16 stays selected on both outputs, with the LSB capacitors held at VCM by their own switches.

The sizing chose transmission gates on taps 16 to 19, where the architecture note (SAR core and primitive library, section Sizing) expected 14 to 18, because the hand model found that set the smallest that settles. The floating string then rests at VCM, and when it wakes only its faster modes move. Leaving it to float made the first 8-tap move at slow_hot, 125 C take 38.8 ns instead of 27.6 ns, in the same bench on the same extracted layout, because the string had drifted toward VREFP.

The first form of the analog part (sar_analog) places the rdac below the middle of the cdac and joins each rdac output to its side's LSB bottom-plate bus on met4, so the LSB capacitors are driven by the string. A p+ ring to VSS surrounds both cells and takes the cdac's ground bus and the rdac's outer ring. Until the DAC switches exist, every other bottom plate and every tap select is a pin of sar_analog. The sampler, the DAC switches and the comparator join it later, and its pins will change then.

| sar_analog pin | Use |
|---|---|
| CTOPP, CTOPN | top plates |
| BP6 to BP0, BN6 to BN0 | bottom plates of the binary groups |
| BPL, BNL | LSB bottom plates, which are the rdac outputs OUTP and OUTN |
| VREFP, VREFN, EN, EN_B, SP<t>, SN<t>, SPB<t>, SNB<t>, VDDA | as on the rdac |
| VSS | the outer ring, the cdac's shields and ground bus, the rdac's rings |

The comparator (comparator) is a StrongARM latch on VDDD. Its nfet input pair is a common-centroid pair with dummies, and a four-finger nfet capacitor from each of its drains to VSS sets the charge that the pair integrates before the latch engages, which sets the noise. An inverter on each latch output feeds an SR latch of two NOR gates, so X and Y carry the same load whatever the SR latch holds, and two inverters buffer the clock. The StrongARM nfets sit in an isolated p-well inside a deep n-well on VDDD, with a p+ ring to VSS as the well's tap. The sizes come from domino.sizing (doc/sizing.md), and the schematic is an xschem drawing that blocks/comparator/schematic.py writes from them and xschem netlists. The two halves mirror about the cell's vertical axis, except the reset pfets on the right, which are translated copies of those on the left: Magic gives the end columns of a mirrored diffusion strip unequal drain areas, which left P and X 0.125 um2 of junction heavier than Q and Y, about 0.15 mV of offset. The clock drop on the right then sits 200 nm off its mirror position, a distance fitted to the extracted couplings at the present sizing, and VDDD shields on met1 and met2 keep the clock buffer's wiring off X and Y. The extracted comparator's nominal offset is 0.048 mV at tt, 27 C, and was 0.32 mV before these changes.

| comparator pin | Use |
|---|---|
| INP, INN | inputs, from the top plates |
| CLK | 40 MHz clock; the comparator resets while it is low and decides on its rising edge |
| OUTP, OUTN | SR latch outputs; OUTP high means INP above INN, held through the reset |
| VDDD, VSS | supply and ground; VDDD also biases the deep n-well |

The static linearity of the hybrid DAC is found by the linearity bench on the extracted sar_analog. It drives one bottom plate at a time with a 1 kHz AC source and reads both top plates, which gives every group's weight on the differential top-plate voltage, parasitics included. It then selects each tap on both outputs (tap k on P with tap 32 - k on N) and reads the LSB bottom plates at the operating point, once with the outputs open and once loaded to 0 V through 1 GOhm, so that a tap switch that never closes stops the bench. The behavioural SAR loop (domino.analysis.linearity) takes these weights and tap voltages through VCM-based switching (bit 11 is the sign of the held input, each of the next seven decisions moves one group from VCM to VT on one side and to VB on the other, and the last four move the LSB capacitors by 8, 4, 2 and 1 taps) and finds the transition of every one of the 4096 codes, from which DNL and INL follow with the end-point fit. The tap steps run from VREFN through taps 1 to 31 to VREFP, each over VT / 32, so the power-down switches are in the end steps. Cp / C is 2 / (sum of both sides' weights) - 1, the amount by which the differential full scale shrinks, and doc/sar_analog.md compares it with the sum of the extracted top-plate capacitances.

## Use

```
make          # venv, sizing, netlists and layouts of every cell
make test     # make, then pytest, then signoff run, then the open items
```

`make` needs python3 (3.11 or newer), rsync, ngspice, xschem and `PDK_ROOT` pointing at the folder that holds sky130A. It installs the project and its Python packages into `.venv`. laygo2 0.6.9 comes from PyPI and imports NumPy, PyYAML and matplotlib without declaring them, so pyproject.toml lists all three. `make lock` copies the locked specification from the shared folder, and `make bench` times the cdac generation. `make long` runs the linearity bench with 200 mismatch samples outside CI, `make crossings` runs it and the comparator benches at the corners of the specification's range that the three sign-off corners leave out, `make comparator-noise` finds the comparator's noise by a transient run with noise sources, and `make sar_analog-report` and `make comparator-report` write doc/sar_analog.md and doc/comparator.md from the last runs.

## Sign-off

The project needs the machine's `signoff` command, with Magic, Netgen, KLayout and ngspice. `signoff run signoff/sar_core.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the specification rows and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. No release is cut while that list holds a row.

| Configuration | Holds |
|---|---|
| signoff/sar_core.toml | the cells of the core, their rows and faults; includes the locked signoff/sar_core.limits.toml |
| signoff/pending | what is not built or not met yet, one row each |
| signoff/crossings.toml | the crossing corners (ss at -40 C and ff at 125 C at 1.62 V, ss and ff against low and high passives), run outside CI |

## Layout

| Path | Holds |
|---|---|
| domino/tech | SKY130 layers, rules, routing grids and via templates for laygo2 |
| domino/primitives | generators: cap_array, resistor_string, mos, tgate, guard_ring, diff_pair, deep_nwell |
| domino/sizing | sizing code; writes doc/sizing.md and build/sizing/sizing.json |
| domino/gds.py | GDS output of laygo2 designs, pins and boxes of written cells, placement of cells into a top cell |
| domino/draw.py | rectangles and via stacks shared by the generators |
| domino/extracted.py | capacitance and MIM units read from extracted netlists, for the reports |
| domino/analysis | settling time from ngspice waveforms, the behavioural SAR loop with DNL and INL, comparator decision time, capture and S-curve fit |
| blocks/cdac | group list, layout generator, netlist script and its output cdac.spice, extraction report |
| blocks/rdac | tap list, layout generator, netlist script and its output rdac.spice, the rdac_settle deck with the script that writes it, its post-processor and report |
| blocks/sar_analog | pin list, layout generator, netlist script and its output sar_analog.spice, the linearity bench and its report |
| blocks/comparator | schematic script with its xschem schematic, symbol and netlist, layout generator, the decision, capture, offset and ripple benches with their post-processors, the transient noise run and the report |
| tests | pytest; tests/faults holds the planted faults |
| doc | sizing and extraction reports, design review table, CI timing |

The technology reads what the kit states in machine-readable files: layer numbers from libs.tech/klayout/tech/sky130A.lyp, rule values from the KLayout deck sky130A_mr.drc, and from Magic's sky130A.tech where Magic states the same rule more strictly (cap2m.11 is 1.34 um from capm2 to unrelated metal4 there, against 0.5 um in the KLayout deck). Values that the KLayout deck checks only through derived shapes, or that Magic states in forms the parser does not read (contacts, device layers and the poly resistor), are listed in domino/tech with their rule names. Every routing track pitch is checked against the wire width plus the layer's minimum spacing.

## Where laygo2 falls short

- GDS output: both of laygo2's GDS writers import gdspy, which laygo2 does not declare and which is a compiled package that nothing else here needs. domino/gds.py writes the laygo2 design with klayout.db instead, with pin shapes, drawing and text labels on the kit's purposes.
- Grids with an offset origin: a laygo2 OneDimGrid whose scope starts at 1000 gave index 0 at 0 and index 1 at 1100, so cap_array keeps its met5 grid at the origin and offsets the track indices itself.
- Off-grid shapes: the met3 tracks sit at offsets from each column centre and the bottom-plate buses on their own pitch, so they are added as laygo2 rectangles rather than routed on a laygo2 grid.
- The kit's KLayout PCell library does not load here, so every device is drawn by our own generators.
- Contacts and vias below met3 are laygo2 templates in domino/tech/contacts.py, built from the rule values. The rdac's routing (met1 jogs beside the string, met2 tap risers, met3 output buses, met4 gate risers and straps) is added as laygo2 rectangles at positions computed from the device plans, because its tracks follow the taps of the folded string rather than one pitch.
- Cells drawn by other generators: laygo2 0.6.9 writes only its own designs, so sar_analog draws its routing, ring and pins in laygo2 and domino/gds.py then reads the cdac and rdac GDS into the same file with klayout.db and places them as instances. Their labels are removed in that copy, so the top cell's pins alone name the nets.
- The transmission gates of the rdac are drawn as an nfet in an nfet row and a pfet in a pfet row, joined by the tap riser and the output buses. The stand-alone tgate primitive, which stacks both devices in one cell with its own taps, would break the rows' wells and rings.

## Results

The figures below come from `make test` on this machine.

| Item | Figure | Run |
|---|---|---|
| unit capacitor | 4.00 um x 4.00 um, 34.45 fF nominal, 4.41 pF per side | `python -m domino.sizing` |
| top-plate parasitic, each side | 136.9 fF extracted, Cp/C 2.99 % (budget 3 %) | `signoff run signoff/sar_core.toml`, then blocks/cdac/report.py |
| cdac DRC, LVS, extraction | pass | `signoff run signoff/sar_core.toml` |
| fault grid_spacing_cut | caught by DRC (m5.2) | same run |
| rdac segment | 9.90 um, 2558 ohm nominal, string current 22.0 uA at tt, 27 C | `python -m domino.sizing` |
| rdac DRC, LVS, extraction | pass, 72 transistors and 34 resistors, 7017 um2 | `signoff run signoff/sar_core.toml` |
| rdac_settle, worst 8-tap move | 35.5 ns at slow_hot, -40 C (limit 42 ns) | same run, doc/rdac.md |
| rdac_settle_mid, worst one-tap move onto taps 15 and 17 | 39.7 ns at slow_hot, -40 C (limit 42 ns) | same run |
| four-tap move onto taps 20 and 12 (no row) | 42.2 ns at slow_hot, -40 C, over two cycles less 8 ns | same run |
| string current on, off | 16.6 to 28.8 uA, at most 0.83 nA | same run |
| fault rdac_taps_shorted | caught by LVS | same run |
| sar_analog DRC, LVS, extraction | pass, 38149 um2 | `signoff run signoff/sar_core.toml` |
| linearity, worst of 40 samples at tt | DNL +0.32 and -0.50 LSB, INL +0.60 and -0.60 LSB, tap steps 0.980 to 1.024 of VT / 32 | same run, doc/sar_analog.md |
| linearity, nominal tt | DNL +0.13 and -0.15 LSB, INL +0.29 and -0.29 LSB | same run |
| linearity, worst of 200 samples at tt | DNL +0.32 and -0.50 LSB, INL +0.62 and -0.62 LSB, tap steps 0.978 to 1.036 | `make long` |
| parasitic_ratio | 2.99 % at tt, 2.58 % at slow_hot, 3.50 % at fast_cold (row 5 %) | `signoff run signoff/sar_core.toml` |
| linearity at the crossing corners | DNL within +0.18 and -0.17 LSB, tap steps 0.987 to 1.043 | `make crossings`, doc/sar_analog.md |
| faults msb_unit_deleted, rdac_taps_shorted_design | caught by spec:dnl_min (-1 LSB) and spec:rdac_step_min (0 of VT / 32) | `signoff run signoff/sar_core.toml` |
| comparator sizing | nfet noise capacitors 4 um x 2 um; modelled noise 187 uV at worst (ff, 1.8 V, 125 C); slowest decision 3.15 ns at ss, 1.62 V, -40 C, on the schematic | `python -m domino.sizing`, doc/sizing.md |
| comparator noise, transient method | 213 uV rms (standard error 15 uV) at ff, 1.8 V, 125 C, 1.14 times the modelled figure | `make comparator-noise`, doc/comparator.md |
| comparator DRC, LVS, extraction | pass, 29 transistors, 887 um2 | `signoff run signoff/sar_core.toml` |
| comparator_decision, a quarter LSB beyond the trip point | 5.11 ns at worst, slow_hot, -40 C (row 6.25 ns) | same run, doc/comparator.md |
| comparator_capture, dfxtp_1 on the falling edge of a 45 % clock | no wrong bit at any corner and temperature | same run |
| comparator_offset, 40 samples at tt | sigma 2.6 mV, largest 7.4 mV at 125 C (row 10 mV); nominal 0.033 to 0.067 mV | same run |
| comparator_current at 40 MHz | 28.2 uA at worst, fast_cold, 125 C (row 30 uA) | same run |
| comparator_kickback, comparator_ripple | 0.67 uV left after reset (row 79 uV); no offset shift found on a 2.4 uV grid | same run |
| comparator at the crossing corners | decision 5.11 ns at worst (ss, 1.62 V, -40 C), current 24.3 uA at worst | `make crossings`, doc/comparator.md |
| fault comparator_tail_long_timing | caught by spec:comparator_decision (11.68 ns at slow_hot) | `signoff run signoff/sar_core.toml` |

The extracted wiring from the top plate to each group is within 2.7 % per unit across the groups (doc/cdac.md). At the major carry it leaves a systematic error of -0.08 LSB on each side, about -0.16 LSB differential. The linearity bench finds -0.150 LSB at code 2047 on the nominal extracted sar_analog, which mismatch adds to. We tried cutting each bottom plate back to 0.14 um above its capacitor, so that the last row sits clear of the joiner bar. The per-unit spread fell to 1.1 %, but the carry error grew to -0.11 LSB a side and Cp/C rose from 2.99 % to 3.04 % (same signoff run and report), so the plates stay as drawn.

The rdac_settle bench steps at most 100 ps. A first version stepped at most 10 ps and took eight times the CPU time. On an earlier sizing of the switches both versions were run on the same extracted rdac, and the worst figures agreed within 0.3 ns (34.59 ns and 34.59 ns for the 8-tap moves, 30.82 ns and 30.52 ns for the one-tap moves).

The rdac meets its rows at every corner and temperature, but it is not yet fit for the converter at ss, 1.62 V, -40 C. The window that the control timing leaves a tap move is 34.25 ns rather than the rows' 42 ns, a four-tap move already takes 42.2 ns there, and with the kit's mismatch the one-tap move onto tap 15 missed 42 ns in 8 of 20 samples (`make rdac-mismatch`, outside CI). These are findings RD1 to RD3 in doc/design_review.rst, open until the switches near VCM are gate-boosted or the tap controls leave earlier. The rdac_settle bench also loads each output with 20 fF of wiring, where the extracted sar_analog gives about 36 fF besides the rdac's own outputs. With that load the one-tap move onto tap 15 takes 42.0 ns at slow_hot, -40 C, on its row's limit (RD5, from a scratch run of the same deck).
