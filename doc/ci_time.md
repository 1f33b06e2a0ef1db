# CI time

We record the seconds of each signoff check from build/signoff/sar_core/report.json after every landing, with the wall time of the whole CI run (`bash .ci/run` on a fresh clone with an empty HOME). The budget is 90 minutes of wall time on a 2-core machine, and a run past 120 minutes does not land.

| Landing | Cells | Cores | lock | drc | lvs | pex | spec | faults | CI wall |
|---|---|---|---|---|---|---|---|---|---|
| cdac foundation | cdac | 8 | 0.1 s | 3.5 s | 0.7 s | 0.7 s | 0.0 s (no bench yet) | 6.2 s (grid_spacing_cut) | 33 s |
| resistor DAC | cdac, rdac | 2 (`taskset -c 0,1`) | 0.1 s | 6.0 s | 2.2 s | 2.0 s | 81.4 s (rdac_settle) | 11.6 s (grid_spacing_cut, rdac_taps_shorted) | 2 min 45 s |
| hybrid DAC linearity | cdac, rdac, sar_analog | 2 (`taskset -c 0,1`) | 0.2 s | 8.0 s | 9.2 s | 9.2 s | 234.0 s (rdac_settle, linearity) | 292.0 s (grid_spacing_cut, rdac_taps_shorted, msb_unit_deleted, rdac_taps_shorted_design) | 10 min 19 s |

| comparator | cdac, rdac, sar_analog, comparator | 2 (`taskset -c 0,1`) | 0 s | 8 s | 8 s | 8 s | 943 s (rdac_settle, linearity, comp_decision, comparator, comp_offset, comp_ripple) | 424 s (the four before, comparator_tail_long_timing) | 26 min 49 s |
The CI wall time includes creating the venv and installing the Python packages. The faults check rebuilds the cell a fault touches in a copy of the project and runs DRC, LVS and extraction on it again.

The rdac checks add about 4.5 s to drc, 2 s to lvs and 2 s to pex. rdac_settle runs 9 times (three corners at -40 C, 27 C and 125 C), each a 680 ns transient of the extracted rdac with its load, about 18 CPU-seconds a run. `make rdac-mismatch` (20 samples at slow_hot, -40 C) runs outside CI and took 53 s on 8 cores with the 470 ns bench. `make sizing` now also runs ngspice for the switch tables, about 13 s of wall time, and pytest takes 22 to 35 s on 2 cores.

The linearity bench runs 43 times in the spec check (40 mismatch samples at tt and one run at each corner). A run is one ngspice process of the extracted sar_analog with 16 AC analyses and 62 operating points, and takes 6.6 s on one core (measured with `taskset -c 3` on this machine), so the 43 runs cost 4.7 CPU-minutes. msb_unit_deleted and rdac_taps_shorted_design each rebuild the cell they touch and sar_analog, extract it again and rerun the 40 samples. The faults check shares the two cores between the four faults, so the two linearity faults set its length. `make long` (200 samples) took 2 min 30 s on 8 cores and runs outside CI.

The comparator row was measured on commit 31b9036, the landing's last commit but this note. The comparator adds about 27 CPU-minutes: the offset bench runs 120 times (40 samples at -40 C, 27 C and 125 C), about 9 s each, most of it the loading of the models; the ripple bench runs 9 times at about 30 s; the decision and capture benches 9 times each at about 12 s; and `make sizing` now runs the comparator's sweep, about 5 CPU-minutes. `make comparator-noise` (about 12 CPU-minutes) and `make crossings` run outside CI. An earlier run of the first comparator commit, f3d68d6, took 24 min 36 s, with spec 866 s and faults 385 s.
