# CI time

We record the seconds of each signoff check from build/signoff/sar_core/report.json after every landing, with the wall time of the whole CI run (`bash .ci/run` on a fresh clone with an empty HOME, 8 cores). The plan's budget is 60 minutes for the whole run.

| Landing | Cells | lock | drc | lvs | pex | spec | faults | signoff total | CI wall |
|---|---|---|---|---|---|---|---|---|---|
| cdac foundation | cdac | 0.1 s | 3.5 s | 0.7 s | 0.7 s | 0.0 s (no bench yet) | 6.2 s (grid_spacing_cut) | about 12 s | 33 s |

The CI wall time includes creating the venv and installing the Python packages. The faults check rebuilds the cdac layout in a copy of the project and runs DRC, LVS and extraction on it again.
