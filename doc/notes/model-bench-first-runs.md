# Model bench: its first runs

Three faults of the model bench itself showed in its first runs at tt, each found by a check
that stopped the run.

- The `save i(vprobe) v(vctrl)` of the transient current sweep stayed in force for the AC
  points after it, so `i(vforce)` was missing and the C_CAL node table came out empty. The AC
  part now starts with `save all`, and every model block deck fails on any error line that
  ngspice logs.
- ws_model_tb wrote a first ramp-end record with no calibration clocks: PHI_CAL going from X to
  0 at power-on counted as a falling edge. A record is now written only after a rising edge of
  PHI_CAL.
- The code widths required RAMP to fall at every clock, and the run on the patched bias of
  the model fault stopped there instead of printing its phases: the sink's turn-on lifts RAMP
  0.4 mV over its first clocks (doc/notes/ramp-start-excess.md). A column stops at its first
  flip, so the transitions now keep the lowest level reached, and the codes that RAMP passes
  twice count as missing (DNL -1). A fault that crashes a bench is no catch, so the fault now
  shows as 41 phases against 16.
