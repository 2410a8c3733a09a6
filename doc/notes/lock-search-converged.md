# Lock search voided when its third guess was already at lock

Four of the 100 mismatch runs of `calib` at ss_cold, load 0.7, gave no value (full run of
signoff/whiteslope.toml on the resized core). Their third guess of the locked VCTRL landed
within 0.1 mV of the second, so benches/search.inc skipped the new slope that it takes from
the two ramp ends, and the next line read a slope vector that had never been made. ngspice
reported the error and signoff voided the run, although the frames after it locked.

Fix: the slope vector starts from the slope that the search already has, and a new slope
replaces it only when the two guesses are far enough apart to give one.
