# whiteslope real-number model

The model stands in for the transistors in records too long for CI: a lock from a discharged
C_CAL over hundreds of frames, the ramp over all 4096 codes, and a target step. It runs in
Icarus with ws_ctrl itself, so the phases are the logic's own. Its tables are never committed.
Every model and match bench run makes them from block runs at its own corner and load, through
the corner's models and netlists (every leaf cell from its extraction), and then runs the model.

## Equations

| state | while | equation |
|---|---|---|
| RAMP | PHI_RST | RAMP = VTOP, then RAMP = VTOP + top step when S_RST opens (the sink current through S_RST) |
| RAMP | PHI_RAMP, from S_RST opening | dRAMP/dt = -I_R(VCTRL, RAMP) / C_TOT(RAMP), plus the start table |
| RAMP | PHI_SMP rises | RAMP = (C_TOT RAMP + C_INN VTGT) / (C_TOT + C_INN) + end step |
| I_SLOW | always | dI_SLOW/dt = (I_DC - I_SLOW) / tau, with I_DC = I_OTA(V_IN - VTGT, VCTRL) |
| VCTRL | PHI_CAL | dVCTRL/dt = (f I_DC + (1 - f) I_SLOW) / C_VCTRL(VCTRL) |
| VCTRL | PHI_CAL falls | VCTRL += Q_SW(VCTRL) / C_VCTRL(VCTRL) |
| VCTRL | PHI_CAL low, idle included | dVCTRL/dt = I_LEAK(VCTRL) / C_VCTRL(VCTRL) |
| CMP | RAMP crosses VIN | CMP follows after t_d(VIN, slope) |

V_IN is the held RAMP while PHI_SMP is high and VTGT otherwise, since S_SMP parks the OTA
input at the target outside hold and calibration. Part of the OTA's response to a change in
its input, through the output transistor, comes at once. The rest waits on the mirror node,
whose NMOS gate is large against its transconductance. The share f (0.34 to 0.37) and the
time constant tau (0.68 to 0.86 us, extracted OTA, model bench runs at the five corners listed
in the note "Model loop dynamics") come from a step of the OTA copy at each corner, and
I_SLOW runs through the eight hold clocks before S_CAL closes, so the first clocks of a phase
carry less than the DC table gives.

The leakage applies whenever S_CAL is open, not only in idle. The node is in the same state
then, with OTA_OUT parked on VCTRL and the same junction biases, and over a frame the current
moves VCTRL by well under a microvolt. In idle (PHI_IDLE high) the model steps 64 clocks at a
time, since only the leakage moves there, and the testbench stops its clock until enable rises
again, because ws_ctrl holds still in idle. A 10 ms idle then costs about 4 s of Icarus.

C_TOT(RAMP) = (1 - bright) C_dark(RAMP) + bright C_bright(RAMP) + 20 pF x (load - table load).
C_CAL starts discharged, with VCTRL at VDDA. The model steps once a clock, half a clock off the
clock edges, and a comparator's crossing is interpolated inside the step.

## Tables and the block runs behind them

| table | block run | what it holds |
|---|---|---|
| model_current.txt | benches/model_current.sp | I_R against VCTRL (0 to VDDA) and RAMP (0.30 to 1.50 V): bias, switch, V-to-I, sink |
| model_cap_vctrl.txt | benches/model_current.sp | C_CAL node with the V-to-I gate and switches, against VCTRL |
| model_leak.txt | benches/model_current.sp | I_LEAK onto the C_CAL node against VCTRL, one operating point a level, switches as in idle |
| model_cap_dark.txt, model_cap_bright.txt | benches/model_frame.sp | C_TOT against RAMP: C_O, wire, both columns and the 258-column bank, dark and bright |
| model_ota.txt | benches/model_ota.sp | OTA output current against OUT and INN - INP, from transient sweeps of OUT |
| ota_tau, ota_fast in model_scalars.txt | benches/model_ota.sp | tau and f fitted to a 20 mV input step with OUT at VPARK, from S_CAL closing on |
| model_charge.txt | benches/charge.sp | charge that S_CAL leaves on C_CAL a phase, at VCTRL 0.3, 0.6 and 0.9 V |
| model_comp.txt | benches/model_comp.sp | comparator delay against input level and ramp slope |
| model_start.txt | benches/model_ramp.sp | RAMP drop beyond I_R / C_TOT over the first 512 clocks after S_RST opens |
| model_scalars.txt | benches/model_ota.sp, benches/model_ramp.sp | top step, end step, C_INN, VDDA, table load |

PHI_RAMP joins the sink to RAMP from the start of reset, so the ramp falls from the moment S_RST
opens, four clocks before the counters start, for 4100 clocks in all. The open-loop frame of
benches/model_ramp.sp runs at the VCTRL that the tables give for a ramp end of 0.4 V. Its
ramp, against the model's equations, is what the bench prints as `model_table_check_mv`.

The leakage table is read at operating points of the VCTRL node with S_RST closed, the sink
dumped and S_CAL open, and with the park follower holding OTA_OUT. It costs about a second of
the current run. Note that its current is mostly ngspice's gmin across the drain junctions on
VCTRL, which the transient runs carry too. At tt it is +0.60 pA at 0.6 V and crosses zero at
0.9 V, half of VDDA.

The OTA table and the current table are transient sweeps, up and down, averaged: a DC sweep of
either block falls back on gmin stepping at nearly every point under the HSPICE-compatible mode
of the runs. The OTA's step is fitted from eight clocks after the step to the end of the
record, which leaves out the gate feedthrough that the park takes during the hold. The bench
prints the fitted lag's charge over one phase against the step run's own
(`model_ota_phase_charge_ratio`).

## Comparisons with the transistors

The match bench runs, at its own corner and at loads 0.7 and 1.3, the loop bench's step
(benches/model_loop.sp, with the lock search and benches/step.inc) and the acquire bench's run
from a discharged C_CAL on the logic's schedule, next to the model's own lock and step at the
same load. It prints both sides of each comparison. The table check is printed by both
benches, and its row reads the model bench. The locked rows name two benches (model for
cal_phases and dnl, match for model_match), so both make the tables at every corner. The
transistor runs sit in match, so that the model bench, which the two model faults rerun at
every corner, stays short.

| row | model | transistors | limit |
|---|---|---|---|
| model_loop_ratio | 1 - K from three ramp ends after VCTRL is set 20 mV of ramp end off its lock | the loop bench's step | 0.05 |
| model_locked_vctrl | VCTRL after 40 phases from a discharged C_CAL | VCTRL after four phases from the searched preset | 5 mV |
| model_acquisition | phases into the 8 mV band from a discharged C_CAL | the acquire bench's record | 1 phase |
| model_table_check | the tables' open-loop ramp at the preset VCTRL | one frame at that VCTRL | 2 mV |

The model's VCTRL change over 10 ms of idle falls short of the idle bench's. The model bench
at commit 191d84f (extracted cells, load 1.0) reads +0.0205 mV at tt and +0.0025 mV at ff_hot,
where the idle bench reads +0.032 mV and +0.019 to +0.021 mV (note "Switch voltages on VCTRL in
idle"). The operating points miss about 0.4 to 0.5 pA that the transient of the whole IP puts
onto C_CAL, and at ff_hot the lock sits near the table's zero crossing. We have not yet found
which device carries it.

The lock point of the model does not depend on its current or capacitance tables, so the lock
match alone cannot see an error in them. A 10% error in the current table moves the locked
VCTRL by about 20 mV. The match bench also prints the lock match at loads 0.7 and 1.3
(`lock_match_mv`) beside model_match at load 1.0.

## Runs

| bench or target | prints |
|---|---|
| `model` | `cal_phases`, worst of loads 0.7, 1.0 and 1.3 from a discharged C_CAL; `dnl_lsb` over all codes; `model_table_check_mv`; `model_idle_drift_mv`, VCTRL change over 10 ms of idle from the lock at load 1.0 |
| `match` | `bottom_match_mv`, the model's calibrated ramp end against the transistors' at load 1.0; the comparisons above at loads 0.7 and 1.3 |
| `logic` | `failures` of the self-checking bench of ws_ctrl around the model |
| `make model-records` | doc/model-records.md: 300-frame locks at tt, ss_hot and ff_cold, the ramp over all codes, a 20 mV target step, its phase ratio against the loop bench's (from a match run), and at tt a 10 ms idle after the lock with the ramp ends around it |
