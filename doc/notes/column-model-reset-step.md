# Column model loses its edge after a long hold

The first run of the logic bench read code 0 in both columns from the third frame on, at a
1.30 V input. ws_comp_model places a crossing on the straight line between its last two RAMP
events. From the charge share at the start of hold to the first model step of reset, RAMP
does not change for 270 to 13,200 clocks, and then it jumps to VTOP. The crossing of 1.30 V
is put 90% of the way along that rest, which is tens of clocks before the jump, and the
rising edge gets a negative delay. In Icarus the comparator then never rises, so the column
stops before it counts.

Fix: `tb/ws_ctrl_logic_tb.sv` feeds the columns from a copy of RAMP. Outside the ramp phase
every step of RAMP reaches the columns as two events at the same time, so the column takes
the crossing at the step, with the delay of the calibrated slope. Ramp steps pass unchanged,
so the falling edges that the codes depend on are those of the model itself.

The same defect stands in `model/ws_model_tb.sv`. In a model bench run at tt its code record
reads 000 and FFF at 1.30 and 1.25 V from the third frame on. It should be mended in
ws_comp_model, which could take an event that comes more than one model step after the one
before it as a step at its own time.
