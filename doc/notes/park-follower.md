# Park on a follower of VCTRL

Outside calibration S_PARK holds OTA_OUT, with its 250 to 300 fF of drain segments, on the park
node. With the replica branch of ws_bias on that node, closing S_CAL moved C_OUT (VPARK -
VCTRL) onto C_CAL, and the charge bench read 70 to 139 fC at presets 0.3 V from VPARK (design
note "Charge at S_CAL closing"). The park node now comes from ws_park, a unity-gain follower of
VCTRL, so OTA_OUT already sits at VCTRL within the follower's offset when S_CAL closes.

## Circuit

ws_park is a five-transistor follower at 1 uA:

- Tail: one VBP unit of ws_bias (pfet_01v8 W=2 L=2).
- Pair: pfet_01v8_lvt W=40 L=8 with its well on TAIL. FB, the gate of the output side, is tied
  to VPARK in ws_rampgen and left as a pin so that a bench can open the loop there.
- Load: nfet_01v8 W=40 L=8 under a W=200 L=1 drain segment on each side, the stack that ws_ota
  uses. The drain segment adds about 7 dB of loop gain and needs no bias.

The input range sets the devices. A native nfet_03v3_nvt sits at a V_GS of 2 to 23 mV at 0.5 uA
over the corners (W=10 to 20, L=0.9), so the diode-connected output device of a native pair
would have almost no drain-source voltage. The LVT pair has a V_SG of 0.30 V (ff_hot, VCTRL =
0.3 V) to 0.62 V (ss_cold). At ss_cold and VCTRL = 0.9 V the tail keeps 0.11 V and 0.82 uA,
which is enough because the follower's accuracy does not depend on the tail current. At ff_hot
and VCTRL = 0.3 V the wide load holds MIR at 0.43 V, which leaves 0.17 V across the input
device. A lower segment of W=8 L=8 left only 0.09 V there, and the follower ran 8 mV high in a
trial.

The offset at the corners is systematic. The load's diode side sits at 0.43 to 0.53 V while the output
side follows VCTRL, and the difference divided by the loop gain gives +0.9 to +1.6 mV at 0.3 V
and -1.3 to -1.5 mV at 0.9 V. Without the drain segments the loop gain was about 41 dB and the
offset reached -3.4 to -4.0 mV at 0.9 V. Mismatch adds about 1.45 mV (1 sigma) from the kit's
coefficients: 1.10 mV from the LVT pair (13.89 mV um on 320 um2 a device), 0.27 mV from the
load, and 0.9 mV from the OTA's own offset current, which flows into the park node while
S_PARK is closed and reaches it with a gain of about 4 (4 uA of OTA tail against the
follower's 1 uA). At 3 sigma VPARK - VCTRL can then reach 6.2 to 6.4 mV with the systematic
part, which the nominal park_offset row (3 mV) does not see. The charge tracks the offset at
0.11 to 0.18 fC/mV (ff_hot), so the 3-sigma charge is about 1 fC against 4 fC; the project row
charge_per_phase_mismatch holds the charge bench to 4 fC at mean + 3 sigma of 10 samples at
ss_cold and ff_hot. ws_park draws 1 uA, 1.8 uW at tt.

## Park bench

`benches/park.sp` runs the follower from ws_bias, with ws_ccal on VCTRL and ws_switch and
ws_ota as its load. It reads the offset at VCTRL 0.3, 0.6, 0.9 and 1.0 V with S_PARK closed,
the loop gain by Tian's two injections at the FB probe at 0.3, 0.6 and 0.9 V with S_PARK closed
and open, and the settling after S_PARK closes onto an OTA_OUT that S_CAL held 0.3 V above
VCTRL. Figures are from `signoff sim` of each bench at each corner on this change (ws_park and
ws_bias from their schematics, the core from its extraction).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|
| largest offset, mV | 1.62 | 2.06 | 1.70 | 1.63 | 1.88 | park_offset, at most 3 |
| least phase margin, deg | 61.0 | 62.5 | 60.9 | 60.7 | 59.1 | park_phase_margin, at least 45 |
| lowest unity-gain frequency, MHz | 0.84 | 0.87 | 0.72 | 0.92 | 0.74 | |
| settling to 1 mV after S_PARK closes, ns | 1397 | 1354 | 1598 | 1288 | 1523 | |

The largest offset is at 1.0 V in every corner. The park node's own capacitance (the output
device's gate and the drain segments, about 0.7 pF) dominates, so the margin differs by at most
5 deg between the two loads. The 0.3 V start gives a step of 68 to 84 mV on the park node,
which settles in under 1.6 us of the 24 us before the next S_CAL closing. At the four crossings
of "Crossings beyond the locked corners" the bench reads offsets of 1.55 to 2.06 mV and margins
of 59.1 to 62.5 deg.

## Effect on the rows

Figures from `signoff sim`, one bench and corner a run. The column before is the parent commit
c25f43f run the same way where it was run, or else the CI run of 6a79917 that the README cites
(70 to 139 fC of charge over the five corners).

| row | bench, condition | before | with ws_park |
|---|---|---|---|
| charge_per_phase | charge, tt | 70.5 fC | 0.153 fC |
| | charge, ss_cold | 96.9 fC | 0.158 fC |
| | charge, ss_hot | not run | 0.150 fC |
| | charge, ff_cold | not run | 0.164 fC |
| | charge, ff_hot | 139.1 fC | 0.197 fC |
| bottom_error | calib, ss_hot, load 1.3 | 0.631 mV | 0.740 mV |
| bottom_error_mismatch | calib, ss_hot, load 1.3, 3 sigma | 1.69 mV | 1.84 mV |
| bottom_error | calib, ss_hot 0.7, ff_cold 0.7 and 1.3 | -0.53 to 0.63 mV (6a79917) | -0.078 to 0.601 mV |
| loop_stability | loop, ss_hot and ff_cold | 0.09 to 0.68 (6a79917) | 0.094 to 0.677 |
| acquisition | acquire, ff_hot and ss_cold | -0.60 to -0.12 mV (6a79917) | -0.178 to 0.163 mV |
| acquisition_phases | acquire, ff_hot and ss_cold | 5 to 8 (6a79917) | 6 to 7 |
| vctrl_window | window, ff_hot | 0.140 V (6a79917) | 0.140 V |
| noise | noise, ff_cold | 79 uV (6a79917) | 79.0 uV |
| function_typical | top, tt | 0.090 mV | 0.413 mV |
| code_span_even, code_span_odd | top, tt | 3298, 3299 | 3300, 3300 |
| power | top, tt | 0.1127 mW | 0.1145 mW |
| model_match | match, tt | 0.167 mV | 0.0073 mV |
| cal_phases | model, tt | 7 | 7 |
| dnl (stretch) | model, tt | 0.502 LSB | 0.502 LSB |

The charge bench now reads the follower's offset on C_OUT and the switches' own charge, under
0.2 fC at every corner and 0.15 to 0.21 fC at the four crossings. The calibrated ramp end moves
by 0.1 to 0.3 mV because the fixed charge of the replica park, which had offset part of the
OTA's own error, is gone. The model takes its switch charge from the charge bench, so it
follows the change, and the model and transistors now agree to 7 uV at tt. signoff reads a
figure that small as one missing its unit prefix, so the match bench lists bottom_match_mv as
printed.

## Left as it was

ws_bias keeps its VPARK branch (4.4 uA). `benches/model_ota.sp` holds the OTA output at VPARK
for the model's tables, `benches/sink.sp` prints it, and the noise, window, model_comp and
model_current benches wire the pin. In ws_rampgen its output is the unconnected net
VPARK_REPLICA. Removing the branch would save about 8 uW at tt once the model's OTA table is
held at another level. The branch was later removed, the OTA table bench now parks OUT on a
ws_park copy, and ws_park is drawn (layout/ws_park.tcl) and simulated from its extraction.
