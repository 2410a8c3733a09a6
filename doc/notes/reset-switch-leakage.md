# Reset switch leakage at fast, hot and low supply

The crossing runs on the drawn IP read `sink_output_resistance` at 0.57 GOhm at ff, 1.62 V, 85
C (ff_hot_low_supply, load 1.3), against 1 GOhm. The locked corners read 3.6 GOhm or more.

The sink was not the cause. An operating point at each step of the output sweep showed the
output unit's drain held within 13 uV by the booster and the current through S_SINK constant,
while the current into RAMP fell by 0.47 nA from 1.35 to 0.45 V. The difference was the open
S_RST: four pfet_01v8 W=2 L=0.15, whose gate sits at VDDA and so only 0.22 V above VTOP at 1.62
V. At L=0.15 the drain-induced barrier lowering lets each finger pass 4 pA with RAMP at 1.3 V
and 80 pA at 0.55 V, some 0.9 nA/V in all, into RAMP. At 1.98 V the gate is 0.58 V above VTOP,
and the subthreshold slope puts the leakage over three decades lower (an estimate), which is
why no locked corner showed it.

Fix: S_RST is three pfet_01v8 W=3.6 L=0.2, with about the same W/L (54 against 53). In a trial
on the crossing's extracted netlist with the fingers at L=0.2, the open switch passed about 0.1
pA at 0.45 V. The drawn switch reads 7.95 GOhm at the crossing (`signoff sim
crossings/crossings.toml sink --corner ff_hot_low_supply` at commit 151d914) and 7.96 GOhm in
`make crossings` at ce8186f. Its channel charge rises by a factor of 1.8, which stays inside
the reset phase, 260 clocks before counting starts, and ws_switch's own reset-settling row
reads 5.1 uV at ss_cold against 24.4 uV (CI run of ce8186f). The P row of the layout is 1.6 um
taller, and the middle finger sits 0.41 um left of S_TGT's gate so that their gate stubs, which
rise and fall to different tracks, stay apart.
