# Loop gain with 32-clock calibration phases

The first calib runs used 32-clock calibration phases, sized from the OTA's gm of about
30 uS assumed in the plan. The bench showed successive ramp-end errors shrinking by only
0.87 per frame at tt (K about 0.13), because the first-cut OTA gives 11.7 uS.

Fix: 128-clock phases gave K of about 0.45 to 0.55 at tt. With C_CAL later raised to 80 pF
for noise, the phase is 256 clocks. The loop bench reads the error ratio after each change.
