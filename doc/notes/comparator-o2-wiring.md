# Comparator delay from the wiring on O2

The first ws_comp layout (commit 6752be3) placed MP6 and MP7 at the left of their row and
joined O2 to MN7 and MN10 on a 21 um metal2 track and a metal3 riser 1.6 um from the riser of
X. Extracted, O2 carried 8.2 fF of wiring, 0.82 fF of it to X, which the gain of MN10
multiplies. The comparator's delay at tt rose from 70.6 and 88.4 ns to 110.1 and 145.5 ns at
1.30 and 0.50 V, and the comp_delay_difference row from -17.9 to -35.4 ns against its 44 ns
(`signoff sim signoff/whiteslope.toml comp --corner tt`, schematic and extracted). O2 is the
high-impedance output of the folded cascode, and on the slow ramp its time to swing goes as
the square root of its capacitance. The delay at 0.50 V grew more than that at 1.30 V, so the
difference grew. A copy of that extraction without O2's capacitors (not
committed) read 75.4 and 93.8 ns.

Fix: MP6 and MP7 sit above MN6 and MN7 with their drain in the middle column, O2 drops on a
metal1 riser in a lane that no stub crosses, MN10 has its drain on the far side of its gate,
and the X riser moved to 5.4 um from it. A metal3 riser still coupled 0.45 fF to a riser 3 um away,
so metal1 was kept for O2. O2 now carries 4.2 fF, 0.11 fF of it to X, and the row reads
-20.9 ns at tt and -6.7 to -20.9 ns over the five corners (extracted, commit bfc99a1).
