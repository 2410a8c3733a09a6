# Model loop dynamics

The model used to integrate the OTA's DC current table onto C_CAL from the first clock of each
calibration phase. In the transistors only the output device's half of the OTA's current
follows the input at once. The mirror's half waits on the mirror node, whose NMOS gate is large
against its transconductance, so a 256-clock phase carries less charge than the DC table gives.
The model's loop gain K was therefore too high, and at ff_cold the model overshot where the
circuit does not. The lock point itself was right, because both settle where the integrated
OTA current and the switch charge cancel, so model_match could not see it.

## Fix

The model now splits the OTA current into a share f that follows the input and a remainder
that lags with time constant tau. A 20 mV input step of the OTA copy in benches/model_ota.sp,
with OUT at VPARK, gives f and tau at each corner. The fit starts eight clocks after the step,
when S_CAL would close, and the lag state runs through the hold. The lag's charge over one
phase is within 0.7% of the step run's own at every corner.

| corner | f | tau (us) | fit residual | phase charge, lag against step run |
|---|---|---|---|---|
| tt | 0.345 | 0.738 | 4.7% | 0.995 |
| ss_cold | 0.359 | 0.693 | 4.9% | 0.994 |
| ss_hot | 0.366 | 0.860 | 4.9% | 0.995 |
| ff_cold | 0.337 | 0.684 | 4.4% | 0.993 |
| ff_hot | 0.365 | 0.828 | 5.0% | 0.996 |

The residual is mostly a faster second pole in the first 200 ns after the step. With the OTA
tail at a quarter of its current (the planted bias_diode_units fault, tt), the mirror slows to tau = 1.9 us and the residual grows to
15%, still with the phase charge within 1.4%, so the fit refuses a residual above 20% only.

## Before and after

We ran the model bench at each corner and both loads, on the extracted layouts of every
leaf, on the tree committed as 8ee69ff (tt, ss_hot, ff_cold) and as 2f4871c (ss_cold,
ff_hot), which differs only in the lag fit's residual bound. The "before" column is the
former equation (f = 1) run in Icarus on the same run's tables. The transistors' ratio
is the loop bench's step (benches/step.inc), run by the model bench at the same corner.

| corner | load | 1 - K before | 1 - K after | 1 - K transistors | locked VCTRL, model less transistors (mV) | phases into 8 mV, before / after / transistors |
|---|---|---|---|---|---|---|
| tt | 0.7 | 0.205 | 0.423 | 0.432 | +0.17 | 7 / 7 / 7 |
| tt | 1.3 | 0.275 | 0.473 | 0.477 | +0.07 | 7 / 7 / 6 |
| ss_hot | 0.7 | 0.513 | 0.656 | 0.663 | +0.24 | 7 / 6 / 6 |
| ss_hot | 1.3 | 0.551 | 0.684 | 0.688 | +0.13 | 6 / 5 / 6 |
| ff_cold | 0.7 | -0.216 | 0.111 | 0.115 | +0.13 | 8 / 8 / 7 |
| ff_cold | 1.3 | -0.120 | 0.176 | 0.186 | +0.08 | 8 / 7 / 6 |
| ss_cold | 0.7 | 0.411 | 0.564 | 0.570 | +0.15 | 7 / 6 / 7 |
| ss_cold | 1.3 | 0.460 | 0.598 | 0.603 | +0.03 | 7 / 7 / 7 |
| ff_hot | 0.7 | 0.111 | 0.367 | 0.382 | +0.23 | 8 / 7 / 7 |
| ff_hot | 1.3 | 0.190 | 0.422 | 0.429 | +0.14 | 8 / 7 / 7 |

The model's ratio is now within 0.015 of the transistors' at every point, against 0.14 to
0.33 before. The acquisition record differs by one phase at most. It is the row with the
least margin, since the model's first phases start from ramp ends of hundreds of millivolts,
where the OTA is far from the 20 mV step that sets its lag.

## OTA table from a transient

The OTA table had been 28 DC sweeps of OUT, each falling back on gmin stepping under the
HSPICE-compatible mode. It is now a transient sweep of OUT up and down at each input
difference, averaged, as the current table is. At tt the OTA run took 13 s against 42 s, and
the model bench's block runs 117 s against 147 s. Over OUT 0.4 to 0.9 V, where VCTRL locks at
every corner, the two tables agree within 1.2 nA at every input difference from -0.15 to 1.2 V, and
within 0.7% where the OTA sources fully (RAMP 0.25 V or more below the target). They differ
by more near the rails and where the current crosses zero above 1.2 V, where the mirror node
lags even the slow sweep, and only the first acquisition phases go there. With f = 1 on the
new tables the model's locked ramp end moved by 0.0002 mV, its locked VCTRL by less than
1 uV, its ramp ends during acquisition by 6.6 mV at most (of swings up to 2.5 V) and its
phases into the band not at all (tt, loads 0.7 and 1.3).

## Current table in half the time

After the runs above, the current table's VCTRL sweep was shortened from 1 ms each way to
0.5 ms, with the same 1 us step. The model bench at ss_hot and ff_cold (extracted layouts,
tree of 1b24ce8 with the shorter sweep) read the same figures within noise, and the current
run took 28 s against 50 s at ss_hot.

| corner | figure | 1 ms sweep | 0.5 ms sweep |
|---|---|---|---|
| ss_hot | model_table_check_mv | 0.790 | 0.785 |
| ss_hot | loop_ratio_difference | -0.0073 | -0.0072 |
| ss_hot | vctrl_difference_mv | 0.244 | 0.241 |
| ss_hot | dnl_lsb | 0.04631 | 0.04632 |
| ff_cold | model_table_check_mv | 0.723 | 0.705 |
| ff_cold | loop_ratio_model_070 | 0.1106 | 0.1098 |
| ff_cold | dnl_lsb | 0.04599 | 0.04693 |

At ss_hot, near the lock (VCTRL 0.4 to 0.6 V), the two tables differ by under 70 ppm for
RAMP at 0.45 V and above. The model's locked VCTRL moved by 10 uV at most, and cal_phases and
the acquisition phases did not move.
