# Column model loses its edge after a long hold

The first run of the logic bench read code 0 in both columns from the third frame on, at a
1.30 V input. ws_comp_model places a crossing on the straight line between its last two RAMP
events. From the charge share at the start of hold to the first model step of reset, RAMP
does not change for 270 to 13,200 clocks, and then it jumps to VTOP. The crossing of 1.30 V
is put 90% of the way along that rest, which is tens of clocks before the jump, and the
rising edge gets a negative delay. In Icarus the comparator then never rises, so the column
stops before it counts.

Fix: ws_comp_model interpolates a crossing only between two RAMP events at most one model
step apart. A change that comes later than that is a jump at its own time, and takes the
delay of the calibrated slope. Ramp steps come once a clock, so the falling edges that the
codes depend on are interpolated as before. The first fix fed the columns of the logic bench
from a copy of RAMP instead, which left the defect in the model bench's own code record
(000 and FFF at 1.30 and 1.25 V from the third frame on, at tt); that copy is gone.
