# CI budget

`.ci/run` on a clean clone runs pytest, the logic test and `make signoff`, which builds the
netlists, the RTL and the nine layouts and then runs the ten configurations side by side.
The nine block configurations (DRC, LVS, extraction and one row each) finish within about
four minutes; the whole configuration sets the wall time. Its spec check and its faults check
run one after the other.

The figures below were measured on this machine's 8 cores with `/usr/bin/time -v bash
.ci/run` on clean clones beside ../shared, with an empty HOME and nothing else running.

| clone | wall | CPU, user | CPU, system | spec check | faults check |
|---|---|---|---|---|---|
| 0c76b51, the landed commit before the drawn leaves | 1708 s (28.5 min) | 8132 s (135.5 min) | 151 s | 883 s | 801 s |
| 151d914, every leaf drawn, sink bench at 2 and 5 mV steps | 2380 s (39.7 min) | 11000 s (183.3 min) | 174 s | 1171 s | 1183 s |
| ce8186f, sink bench at 10 mV steps | 2145 s (35.8 min) | 10117 s (168.6 min) | 170 s | 1092 s | 1029 s |

The run of ce8186f therefore takes 24% more CPU time and 26% more wall time than the landed
commit on the same machine. The CI machine took 3953 s for the landed commit, 2.3 times this
machine's wall, which puts ce8186f at about 82 minutes there, inside the 120-minute stop and
well over the specification's aim of 30 minutes.

## Where the time goes

Each bench's runs are a corner, load and mismatch sample each. The time of a run is from the
first to the last file written in its run folder, with the machine loaded by the rest of the
run. Figures are from the clean clone of ce8186f, with those of 0c76b51 beside them.

| bench | runs | seconds a run | run-minutes | share | run-minutes at 0c76b51 |
|---|---|---|---|---|---|
| calib (bottom_error, and bottom_error_mismatch with 10 samples) | 115 | 22 | 41.9 | 30% | 36.7 |
| model (model tables and three model locks) | 5 | 224 | 18.6 | 13% | 14.5 |
| match (model tables, model lock and transistor lock at load 1.0) | 5 | 215 | 17.9 | 13% | 14.4 |
| inl (inl and start_dnl) | 10 | 47 | 7.8 | 6% | 3.9 |
| acquire | 10 | 46 | 7.7 | 5% | 7.6 |
| noise | 10 | 40 | 6.6 | 5% | 5.4 |
| sink | 10 | 39 | 6.4 | 5% | 3.1 |
| charge (charge_per_phase, and 10 mismatch samples at two corners) | 25 | 13 | 5.3 | 4% | 4.6 |
| inl_bright | 10 | 24 | 4.0 | 3% | 2.8 |
| loop | 10 | 20 | 3.3 | 2% | 2.7 |
| top | 5 | 38 | 3.2 | 2% | 2.8 |
| window | 10 | 17 | 2.8 | 2% | 2.7 |
| supply | 10 | 17 | 2.8 | 2% | 2.7 |
| park | 5 | 33 | 2.8 | 2% | 2.1 |
| logic (model tables at tt and the logic bench) | 1 | 151 | 2.5 | 2% | 2.1 |
| bank | 5 | 30 | 2.5 | 2% | 1.7 |
| flow (OpenROAD, one core) | 1 | 145 | 2.4 | 2% | 3.1 |
| booster | 5 | 8 | 0.7 | 0% | new |
| ota, comp_cv, comp, reset, phase_levels | 21 | 0 to 7 | 1.3 | 1% | 1.1 |
| all | 273 | | 141 | | 114 |

Three things make up the difference:

- Every bench now simulates all nine leaves from their extracted netlists. ws_comp's two
  columns, with their wiring, and the 32 units of ws_cout add nodes to every frame bench, so
  calib, model, match, noise, bank and park each take 15 to 30% longer a run.
- The first-code DNL row reads the inl bench's ramp at every clock, so that bench now saves
  RAMP every 2.5 ns rather than every 10 ns and takes twice as long.
- With the booster every DC point of the sink bench needs gmin stepping under the
  HSPICE-compatible mode that the runs use. At the first steps (2 mV of VCTRL, 5 mV of RAMP)
  a run took 99 s; at 10 mV steps it takes 39 s and its figures move by under 0.5 mV.

The new benches cost little: booster 0.7 run-minutes, phase_levels under one, and start_dnl
rides on the inl run.

## Faults check

The faults check reruns ota_sign at five corners, function_typical at tt, bottom_error at
five corners and three loads, cal_phases at five corners (the model bench on a patched bias)
and logic_bench at tt, and rebuilds the netlists, the layouts or the RTL for each patch. The
planted bias fault is its last item. Its reruns of the model bench ran one corner after
another, 170 to 290 s each, from 23:55 to 00:12 in the run of ce8186f, and they set the
check's 1029 s.
