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
| 716fbee, idle mode, loop mismatch rows, model comparisons in the model bench | 3808 s (63.5 min) | 15734 s (262.2 min) | 246 s | 1625 s | 2135 s, failed |
| 79f9f13, model comparisons in the match bench | 3184 s (53.1 min) | 16502 s (275.0 min) | 256 s | 1997 s | 1128 s |
| 0c15978, documents after 79f9f13, `make model-records` beside it for the first 22 minutes | 2943 s (49.0 min) | 16066 s (267.8 min) | 249 s | 1798 s | 1087 s |

The run of ce8186f took 24% more CPU time and 26% more wall time than the landed commit
before it. The CI machine took 3953 s for that landed commit, 2.3 times this machine's wall,
but 2091 s for ce8186f's landing, about this machine's own.

The two later runs did not have the machine to themselves. The run of 716fbee shared it with
model bench runs, and the run of 79f9f13 with the last ten minutes of the run of 716fbee and
with `make model-records`, one simulation at a time throughout. Their wall times and the
seconds a run below are therefore high, by about a third where the runs overlap (calib took
42 s a run against 22 s alone). The CPU time of 79f9f13 is 63% above ce8186f's, and its wall
time at most 48% above; on a machine twice as slow as this one it would take about 100
minutes, inside the 120-minute stop and far over the specification's aim of 30 minutes.

The run of 716fbee failed its faults check: the planted bias fault made the model's step after
lock move the ramp end by nothing at ss_cold, and the model bench exited instead of reporting
cal_phases, which is no catch. In 79f9f13 the step runs in the match bench, and the model
bench reports cal_phases at every corner.

## Where the time goes

Each bench's runs are a corner, load and mismatch sample each. The time of a run is from the
first to the last file written in its run folder, with the machine loaded by the rest of the
run. Figures are from the clean clone of 79f9f13, with those of ce8186f beside them.

| bench | runs | seconds a run | run-minutes | share | run-minutes at ce8186f |
|---|---|---|---|---|---|
| calib (bottom_error, and bottom_error_mismatch with 10 samples) | 115 | 42 | 80.0 | 31% | 41.9 |
| match (model tables, model locks and steps at three loads, transistor lock, step and acquisition) | 5 | 523 | 43.6 | 17% | 17.9 |
| model (model tables, three model locks, idle drift) | 5 | 234 | 19.5 | 8% | 18.6 |
| loop (loop_stability, and two mismatch rows with 10 samples each) | 30 | 31 | 15.7 | 6% | 3.3 |
| inl (inl and start_dnl) | 10 | 73 | 12.2 | 5% | 7.8 |
| acquire | 10 | 72 | 12.0 | 5% | 7.7 |
| idle (new) | 6 | 113 | 11.3 | 4% | new |
| noise | 10 | 65 | 10.8 | 4% | 6.6 |
| sink | 10 | 51 | 8.5 | 3% | 6.4 |
| charge (charge_per_phase, and 10 mismatch samples at two corners) | 25 | 20 | 8.3 | 3% | 5.3 |
| inl_bright | 10 | 35 | 5.9 | 2% | 4.0 |
| top | 5 | 68 | 5.7 | 2% | 3.2 |
| supply | 10 | 28 | 4.6 | 2% | 2.8 |
| window | 10 | 25 | 4.2 | 2% | 2.8 |
| park | 5 | 49 | 4.1 | 2% | 2.8 |
| flow (OpenROAD, one core) | 1 | 223 | 3.7 | 1% | 2.4 |
| bank | 5 | 44 | 3.7 | 1% | 2.5 |
| logic (model tables at tt and the logic bench) | 1 | 191 | 3.2 | 1% | 2.5 |
| booster, comp_cv, ota, comp, reset, phase_levels | 22 | 0 to 10 | 2.6 | 1% | 2.0 |
| all | 299 | | 260 | | 141 |

What the additions cost, in run-minutes of this loaded run:

- The loop mismatch rows add 20 loop runs, about 10.5 run-minutes (7 alone).
- The idle bench adds six runs of a 10 ms transient with static phases, 11.3 run-minutes.
- The model's comparisons with the transistors (a lock search, a step and an acquisition on
  transistors at loads 0.7 and 1.3) add about 150 s of one core a corner to the match bench.
- The OTA table from transient sweeps (13 s against 42 s at tt) and the shorter current sweep
  (28 s against 50 s at ss_hot) take about 50 s a corner out of each of the model, match and
  logic benches, which pays for most of the match bench's model locks and steps.

The rest of the growth over ce8186f is the load: every bench above takes 30 to 90% longer a
run than it did in that run, with the same decks.

## Faults check

The faults check reruns ota_sign at five corners, function_typical at tt, bottom_error at
five corners and three loads, logic_bench at tt twice (comparator_sync_one_stage and
idle_no_wake), and the model bench at five corners twice: cal_phases for the planted bias
fault and model_table_check for the scaled current table. The faults run side by side and each
reruns its corners one after another, so the two model-bench faults set the check's length:
18.8 and 18.1 minutes in the run of 79f9f13, for a check of 1128 s. In the run of 716fbee,
where the model bench also ran the transistor comparisons, the same check took 2135 s.
