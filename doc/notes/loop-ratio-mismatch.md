# Loop ratio under mismatch

The loop ratio 1 − K is the ramp-end error after one calibration phase over the error before
it, read by the `loop` bench from a step of about +20 mV off lock. K = gm T_CAL D / C_CAL is
lowest at ss_hot, load 1.3, and highest at ff_cold, load 0.7, so the two mismatch rows
(`loop_stability_mismatch_least_gain` and `loop_stability_mismatch_most_gain`) sit there, each
with ten fixed-seed samples judged at mean ± 3 sigma against the −0.5 to 0.75 of
`loop_stability`.

All figures below are from extracted layouts (every leaf cell), printed by
`signoff sim signoff/whiteslope.toml loop` at commit 79c0ce8. A loop run takes about 20 s of
one core (612 CPU-seconds for the 30 runs of that command), so the two rows add about 7
run-minutes to the spec check.

## Samples

| sample | ss_hot, load 1.3 | ff_cold, load 0.7 |
|---|---|---|
| nominal | 0.688 | 0.114 |
| 1 | 0.689 | 0.119 |
| 2 | 0.715 | 0.204 |
| 3 | 0.681 | 0.094 |
| 4 | 0.704 | 0.164 |
| 5 | 0.692 | 0.131 |
| 6 | 0.658 | 0.015 |
| 7 | 0.721 | 0.228 |
| 8 | 0.673 | 0.070 |
| 9 | 0.676 | 0.077 |
| 10 | 0.675 | 0.070 |
| mean | 0.6882 | 0.1171 |
| sigma | 0.0199 | 0.0662 |
| mean − 3 sigma | 0.6287 | −0.0814 |
| mean + 3 sigma | 0.7478 | 0.3157 |

Both rows are met. Mismatch moves K by 6.4% a sigma at ss_hot (K 0.312) and by 7.5% at
ff_cold (K 0.883). At ff_cold the bound is 0.42 away from −0.5.

## Margin at ss_hot

The upper bound at ss_hot is 0.002 under the limit, which is under 1% of K there. The bench
feeds IBIAS at exactly 1 uA. With IBIAS at 0.99 uA and 0.98 uA, the nominal ratio at ss_hot,
load 1.3 reads 0.6913 and 0.6948 (extracted, same commit, the bench's IBIAS source changed in a
copy). The mismatch run at 0.99 uA reads mean + 3 sigma 0.7509, so 1% less reference current
already misses the row. Any change that lowers K at ss_hot (in the OTA tail current, C_CAL, R_S
or the bank load) must rerun this row.

The circuit was left as it is, since the row is met. The lever for more margin remains an
OTA tail share that rises with temperature, so that gm stops falling as 1/T, on top of the
fixed tail that acquisition needs (`loop-gain-spread.md`).

## Bias fault on the loop bench

The `bias_diode_units` patch (four units in the VBP diode, so every VBP current falls to
about a quarter) was applied to a copy of the tree at commit 449a3b0, and the loop bench was
run at five corners and both loads (extracted, every leaf cell). `loop_stability` misses at all ten points:

| corner | load 0.7 | load 1.3 |
|---|---|---|
| tt | 0.915 | 0.929 |
| ss_cold | 0.939 | 0.948 |
| ss_hot | 0.989 | 1.007 |
| ff_cold | 0.850 | 0.866 |
| ff_hot | 0.899 | 0.912 |

The ten runs took 246 CPU-seconds, against about 1120 for the five model runs of
`cal_phases` (224 s a run in the CI budget's clean clone of ce8186f). The fault stays aimed at `cal_phases` all the same, because it is the one
circuit fault whose catch is a figure of the model.
