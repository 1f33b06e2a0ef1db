# domino-cells

domino is a Python library of laygo2 layout primitives for SKY130 that draws matched analog structures on fixed grids, so that their matching holds by construction. We use it to build the core of a 12-bit, 2 MS/s SAR ADC with a hybrid DAC: an 8-bit MIM capacitor DAC decides the eight MSBs with VCM-based switching, and a 32-segment resistor string drives one LSB capacitor for the last four bits. Every cell is signed off after extraction, over corners and mismatch. The charge-pump PLL that clocks the core comes next, from the same primitives.

The first cell is the capacitor DAC (cdac). Each side holds 128 units of sky130_fd_pr__cap_mim_m3_2 in an 8 x 16 common-centroid block, with groups of 64, 32, 16, 8, 4, 2 and 1 units and one LSB unit, inside one ring of dummies. The top plates of a side are joined on met5, with a grounded met5 shield on the track either side of every strap. Each unit's bottom plate drops through via3 to a met3 track under its column, and the tracks end on met4 buses below the array. The unit is sized in domino.sizing (doc/sizing.md) and the extraction is compared with that budget in doc/cdac.md.

## Use

```
make          # venv, sizing, netlists and layouts of every cell
make test     # make, then pytest, then signoff run, then the open items
```

`make` needs python3 (3.11 or newer), rsync and `PDK_ROOT` pointing at the folder that holds sky130A. It installs the project and its Python packages into `.venv`. laygo2 0.6.9 comes from PyPI and imports NumPy, PyYAML and matplotlib without declaring them, so pyproject.toml lists all three. `make lock` copies the locked specification from the shared folder, and `make bench` times the cdac generation.

## Sign-off

The project needs the machine's `signoff` command, with Magic, Netgen, KLayout and ngspice. `signoff run signoff/sar_core.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the specification rows and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. No release is cut while that list holds a row.

| Configuration | Holds |
|---|---|
| signoff/sar_core.toml | the cells of the core, their rows and faults; includes the locked signoff/sar_core.limits.toml |
| signoff/pending | what is not built or not met yet, one row each |

## Layout

| Path | Holds |
|---|---|
| domino/tech | SKY130 layers, rules, routing grids and via templates for laygo2 |
| domino/primitives | generators (cap_array) |
| domino/sizing | sizing code; writes doc/sizing.md and build/sizing/sizing.json |
| domino/gds.py | GDS output of laygo2 designs |
| blocks/cdac | group list, layout generator, netlist script and its output cdac.spice, extraction report |
| tests | pytest; tests/faults holds the planted faults |
| doc | sizing and extraction reports, design review table, CI timing |

The technology reads what the kit states in machine-readable files: layer numbers from libs.tech/klayout/tech/sky130A.lyp, rule values from the KLayout deck sky130A_mr.drc, and from Magic's sky130A.tech where Magic states the same rule more strictly (cap2m.11 is 1.34 um from capm2 to unrelated metal4 there, against 0.5 um in the KLayout deck). Two values that the KLayout deck checks only through derived shapes are listed in domino/tech with their rule names (via3.5 and cap2m.8). Every routing track pitch is checked against the wire width plus the layer's minimum spacing.

## Where laygo2 falls short

- GDS output: both of laygo2's GDS writers import gdspy, which laygo2 does not declare and which is a compiled package that nothing else here needs. domino/gds.py writes the laygo2 design with klayout.db instead, with pin shapes, drawing and text labels on the kit's purposes.
- Grids with an offset origin: a laygo2 OneDimGrid whose scope starts at 1000 gave index 0 at 0 and index 1 at 1100, so cap_array keeps its met5 grid at the origin and offsets the track indices itself.
- Off-grid shapes: the met3 tracks sit at offsets from each column centre and the bottom-plate buses on their own pitch, so they are added as laygo2 rectangles rather than routed on a laygo2 grid.
- The kit's KLayout PCell library does not load here, so every device is drawn by our own generators.

## Results

The figures below come from `make test` on this machine.

| Item | Figure | Run |
|---|---|---|
| unit capacitor | 4.00 um x 4.00 um, 34.45 fF nominal, 4.41 pF per side | `python -m domino.sizing` |
| top-plate parasitic, each side | 136.9 fF extracted, Cp/C 2.99 % (budget 3 %) | `signoff run signoff/sar_core.toml`, then blocks/cdac/report.py |
| cdac DRC, LVS, extraction | pass | `signoff run signoff/sar_core.toml` |
| fault grid_spacing_cut | caught by DRC (m5.2) | same run |

The extracted wiring from the top plate to each group is within 2.7 % per unit across the groups (doc/cdac.md). At the major carry it leaves a systematic error of -0.08 LSB on each side, about -0.16 LSB differential, which the linearity bench will see on top of mismatch. We tried cutting each bottom plate back to 0.14 um above its capacitor, so that the last row sits clear of the joiner bar. The per-unit spread fell to 1.1 %, but the carry error grew to -0.11 LSB a side and Cp/C rose from 2.99 % to 3.04 % (same signoff run and report), so the plates stay as drawn.
