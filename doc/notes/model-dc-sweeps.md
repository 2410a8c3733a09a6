# DC sweeps of the current path under the HSPICE-compatible mode

The first model bench took the ramp current I_R(VCTRL, RAMP) from DC sweeps of the whole frame
deck, 25 RAMP levels by 181 VCTRL points. Under the `ngbehavior=hsa` that signoff's runs use,
ngspice fell back on dynamic gmin stepping at nearly every point (2,700 notes in the log), and
the table took 14 minutes at tt. The same deck without that mode converged point to point in
6 seconds. Cutting the deck down to the current path (ws_bias, ws_switch, ws_ccal, ws_vi,
ws_sink) did not help, and neither did `itl2`, `rshunt` or `gmin`.

The table now comes from a transient: VCTRL is swept from 0 V to VDDA and back in 2 ms at each
RAMP level, and the two halves are averaged, which cancels the current that the V-to-I gate
capacitance displaces (9 nA at VCTRL = 0.6 V on a one-way sweep at the same rate). Against
the DC sweep the mean differs by less than 0.001% at lock, and the table took 37 s. The OTA's
own DC sweeps were kept at first.

Once every leaf was drawn and extracted, the OTA's 28 DC sweeps took 134 s of the model bench's
224 s at ss_hot, again falling back on gmin stepping. The OTA table is now a transient sweep of
OUT too, and the current table's sweep was shortened to 0.5 ms each way with the same 1 us step.
The note "Model loop dynamics" gives both comparisons: the OTA run takes 13 s against 42 s at
tt, the current run 28 s against 50 s at ss_hot, and the model's figures move by noise.
