# Planted bias fault and the model bench's step

When the model bench also ran the model's +20 mV step at loads 0.7 and 1.3, the faults check
of the run of 716fbee failed: with the bias fault planted, the OTA runs on a quarter of its
tail current, and at ss_cold the model's first phase after the step moved the ramp end by
less than the figure's resolution. The ratio 1 - K could not be formed, the bench exited with
an error, and signoff counted that as no catch of cal_phases, although the model's lock was far
outside the band at every load (967 mV after 40 phases at load 0.7).

The step, with the other comparisons against the transistors, now runs in the match bench. The
model bench prints cal_phases with the fault planted at every corner, and in the run of
79f9f13 it reads 41 (a lock that never enters the band in 40 phases) at tt, ss_cold, ss_hot
and ff_hot, which catches the fault. At ff_cold, where the loop gain is highest, the weakened
OTA still locks, in 5 phases against 8 without the fault. A step that moves the ramp end by nothing still stops the match bench with an
error, since no loop ratio can be read from it.
