# Icarus co-simulation runs once in an ngspice process

The top bench first searched for the locked VCTRL with a few single ramps in the same deck,
changing the start value with `alterparam` and `reset`. With ws_ctrl in d_cosim (Icarus), the
logic ran in the first analysis only. After `reset`, or in a second `tran` without one, every
phase output stayed low and the ramp never moved. It works when nothing has run before the
one transient.

Fix: `benches/top.py` runs the lock search as a deck of its own (`benches/top_search.sp`,
the same ramp generator at load 1.0 with phases from bench sources), then the whole circuit
with its logic in a second ngspice process, started from the VCTRL that the search found.
