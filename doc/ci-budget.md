# CI budget

`.ci/run` on a clean clone runs pytest, the logic test and `make signoff`, which builds the
netlists, the RTL and the five layouts and then runs the six configurations side by side.
The five block configurations (DRC, LVS, extraction and one row each) finish within about
four minutes; the whole configuration sets the wall time. The figures below are from the
clean clone of commit 4ac3e0b beside ../shared on this machine's 8 cores, with an empty HOME
and nothing else running: its spec check took 788 s, its faults check 813 s, and `.ci/run` as
a whole 1626 s (27.1 minutes), against the specification's aim of 30 minutes. The clone of
de4fbad before it, with the same benches but no charge mismatch row, took 1729 s (spec 841 s,
faults 865 s), and a clone of 953dc62 after it, whose circuits and benches are those of
4ac3e0b, took 1720 s (spec 870 s, faults 822 s) and printed the same figures.

Each bench's runs are a corner, load and mismatch sample each. The time of a run is from the
first to the last file written in its run folder, with the machine loaded by the rest of the
run.

| bench | runs | seconds a run | run-minutes | share |
|---|---|---|---|---|
| calib (bottom_error, and bottom_error_mismatch with 10 samples) | 115 | 19 | 35.6 | 35% |
| match (model tables, model lock and transistor lock at load 1.0) | 5 | 139 | 11.6 | 11% |
| model (model tables and three model locks) | 5 | 138 | 11.5 | 11% |
| acquire | 10 | 42 | 7.0 | 7% |
| noise | 10 | 28 | 4.6 | 5% |
| charge (charge_per_phase, and 10 mismatch samples at two corners) | 25 | 11 | 4.4 | 4% |
| inl | 10 | 21 | 3.5 | 3% |
| top | 5 | 37 | 3.1 | 3% |
| inl_bright | 10 | 17 | 2.8 | 3% |
| flow (OpenROAD, one core) | 1 | 162 | 2.7 | 3% |
| loop | 10 | 16 | 2.6 | 3% |
| sink | 10 | 15 | 2.5 | 3% |
| window | 10 | 14 | 2.4 | 2% |
| park | 5 | 25 | 2.1 | 2% |
| logic (model tables at tt and the logic bench) | 1 | 114 | 1.9 | 2% |
| bank | 5 | 20 | 1.7 | 2% |
| ota, comp_cv, comp, reset | 16 | 1 to 7 | 1.1 | 1% |
| all | 253 | | 101 | |

The faults check reruns ota_sign at five corners, function_typical at tt, bottom_error at
five corners and three loads, cal_phases at five corners (the model bench on a patched bias)
and logic_bench at tt, and rebuilds the netlists, the layouts or the RTL for each patch. It
now takes as long as the spec check.

The model and match benches each make the model's tables from block runs at their corner
(about 100 s of ngspice), because each run has a folder of its own and the benches run in no
set order. The match bench also runs the transistor lock at load 1.0 (about 40 s).
