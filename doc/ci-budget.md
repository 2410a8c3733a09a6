# CI budget

`.ci/run` on a clean clone runs pytest, the logic test and `make signoff`, which builds the
netlists, the RTL and the five layouts and then runs the six configurations side by side.
The five block configurations (DRC, LVS, extraction and one row each) finish within about
four minutes; the whole configuration sets the wall time. The figures below are from the
clean clone of commit 6a79917 beside ../shared on this machine's 8 cores, with nothing else
running: its spec check took 1280 s, its faults check 336 s, and `.ci/run` as a whole 1637 s
(27.3 minutes), against the specification's aim of 30 minutes. An earlier clone of 5d617c4,
run while other simulations shared the machine, took 2446 s.

Each bench's runs are a corner, load and mismatch sample each. The time of a run is from its
deck to its log, with the machine loaded by the rest of the run.

| bench | runs | seconds a run | run-minutes | share |
|---|---|---|---|---|
| calib (bottom_error, and bottom_error_mismatch with 10 samples) | 115 | 45 | 87 | 53% |
| acquire | 10 | 106 | 18 | 11% |
| noise | 10 | 74 | 12 | 8% |
| inl | 10 | 50 | 8 | 5% |
| inl_bright | 10 | 41 | 7 | 4% |
| top | 5 | 75 | 6 | 4% |
| sink | 10 | 33 | 6 | 3% |
| loop | 10 | 33 | 6 | 3% |
| window | 10 | 30 | 5 | 3% |
| bank | 5 | 51 | 4 | 3% |
| charge, ota, comp_cv, comp | 20 | 1 to 25 | 4 | 3% |
| all | 215 | | 164 | |

The faults check reruns ota_sign at five corners, function_typical at tt and bottom_error at
five corners and three loads.

What has been cut, with no row, corner or sample traded:

- The top bench makes its clock inside the co-simulation wrapper and runs four frames with
  only the read nodes saved: 75 s a corner instead of about 30 minutes and 3.2 GB.
- The window bench sweeps an OTA copy in a deck of its own: 30 s instead of about 290 s.
- The lock search reads its first two guesses at mid-ramp, and the search and calib run
  with a 100 ns step ceiling: calib at tt, load 0.7, 68 s alone instead of 115 s, with the
  ramp end within 0.6 uV.
- The INL and bank benches run with a 10 ns ceiling instead of 2 ns: 77 s instead of 127 s,
  with INL within 0.6 uV.

The extracted core holds about twice the transistors of the schematics (dummies and
fingers), which doubles the cost of every run that holds it. The mismatch row is half of the
budget, so the next saving should come from the calib bench itself (for example a lock
search that starts from the nominal run's slope) rather than from fewer samples. The model,
its benches and the flow, still to come, must fit in the 3 minutes left.
