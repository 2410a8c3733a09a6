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
| VCTRL | PHI_CAL | dVCTRL/dt = I_OTA(RAMP - VTGT, VCTRL) / C_VCTRL(VCTRL) |
| VCTRL | PHI_CAL falls | VCTRL += Q_SW(VCTRL) / C_VCTRL(VCTRL) |
| CMP | RAMP crosses VIN | CMP follows after t_d(VIN, slope) |

C_TOT(RAMP) = (1 - bright) C_dark(RAMP) + bright C_bright(RAMP) + 20 pF x (load - table load).
C_CAL starts discharged, with VCTRL at VDDA. The model steps once a clock, half a clock off the
clock edges, and a comparator's crossing is interpolated inside the step.

## Tables and the block runs behind them

| table | block run | what it holds |
|---|---|---|
| model_current.txt | benches/model_current.sp | I_R against VCTRL (0 to VDDA) and RAMP (0.30 to 1.50 V): bias, switch, V-to-I, sink |
| model_cap_vctrl.txt | benches/model_current.sp | C_CAL node with the V-to-I gate and switches, against VCTRL |
| model_cap_dark.txt, model_cap_bright.txt | benches/model_frame.sp | C_TOT against RAMP: C_O, wire, both columns and the 258-column bank, dark and bright |
| model_ota.txt | benches/model_ota.sp | OTA output current against OUT and INN - INP |
| model_charge.txt | benches/charge.sp | charge that S_CAL leaves on C_CAL a phase, at VCTRL 0.3, 0.6 and 0.9 V |
| model_comp.txt | benches/model_comp.sp | comparator delay against input level and ramp slope |
| model_start.txt | benches/model_ramp.sp | RAMP drop beyond I_R / C_TOT over the first 512 clocks after S_RST opens |
| model_scalars.txt | benches/model_ota.sp, benches/model_ramp.sp | top step, end step, C_INN, VDDA, table load |

PHI_RAMP joins the sink to RAMP from the start of reset, so the ramp falls from the moment S_RST
opens, four clocks before the counters start, for 4100 clocks in all. The open-loop frame of
benches/model_ramp.sp runs at the VCTRL that the tables give for a ramp end of 0.4 V. Its ramp, against the model's equations, is what the bench prints as
`model_table_check_mv`.

## Runs

| bench or target | prints |
|---|---|
| `model` | `cal_phases`, worst of loads 0.7, 1.0 and 1.3 from a discharged C_CAL; `dnl_lsb` over all codes |
| `match` | `bottom_match_mv`, the model's calibrated ramp end against the transistors' at load 1.0 |
| `logic` | `failures` of the self-checking bench of ws_ctrl around the model |
| `make model-records` | doc/model-records.md: 300-frame locks, the ramp over all codes, a 5 mV target step |
