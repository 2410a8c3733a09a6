# Sink bench run time with the booster

With the regulated cascode, every DC point of the sink bench needed gmin stepping under the
HSPICE-compatible mode that the signoff runs use: 675 stepping episodes in one CI run, and 99 s
a run in CI against 19 s before. The same deck without that mode ran in 9 s, so the circuit's
operating points were not in doubt.

Fix: both DC sweeps (VCTRL for the lock current, RAMP for the knee) take 10 mV steps in place
of 2 and 5 mV. The interpolated figures moved by under 0.5 mV and the output resistance by
under 0.1%, and a run takes 39 s. The model's current table already used a slow transient for
the same reason (design note on the model's DC sweeps).
