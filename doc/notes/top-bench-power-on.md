# Whole-circuit bench from power-on lost its codes

The top bench first started near lock from the open-loop lock search and read one
calibration phase later, so a loop of the wrong sign still passed it (with the planted OTA
input swap, function_typical read 0.046 mV at tt). We tried to run it from power-on
instead: VCTRL at VDDA, acq high until rst_n rises, the logic's own seven acquisition phases
and two normal ones, then the dark and signal frames, about 78,000 clocks in 1.5 minutes at
tt. The ramp end locked (0.11 mV), but the codes read 2370 and 1813 in both frames and both
spans read 0 (schematic, tt).

Cause: the log held 42 "time reversal ... in Icarus Shim VPI" errors, two or three at every
frame boundary, up to 10.6 ns back. The clock is made inside the co-simulation, so Icarus
runs ahead to its next edge; when ngspice then rejects a step around a large transient (the
sink stopping at the ramp end, S_RST closing), it asks the logic for an earlier time, which
Icarus cannot go back to, and comparator edges are taken at the wrong clock. The two-frame
runs near lock show one to eleven such errors with correct codes, and the acquisition frames
add large transients.

Fix: the top bench starts 5 mV of ramp end off the searched lock and runs two frames before
the dark one, so the loop has to bring the ramp end in (a loop of the wrong sign runs away);
the faults check now holds the OTA input swap against function_typical and bottom_error too.
Acquisition from a discharged C_CAL is shown on transistors by the acquire bench, whose PWL
phases come from the same RTL run in Icarus on its own.
