# Switch voltages on VCTRL in idle

In idle ws_ctrl holds PHI_CAL low, so S_CAL is open and S_PARK is closed, and PHI_IDLE turns the
OTA's tail off through ws_idle. Only S_CAL touches VCTRL. The other devices on the node are
gates (the V-to-I branch, the park follower's input) and the middle plate of C_CAL, so S_CAL's
channel and its two drain junctions are the leakage paths that idle can change.

## What each switch sees

| switch | devices | one side | other side | voltage across |
|---|---|---|---|---|
| S_CAL | nfet_01v8 and pfet_01v8, W=0.42 L=0.15 each | VCTRL | OTA_OUT, held on VPARK by S_PARK | the park follower's offset: 1.6 to 2.1 mV nominal, up to about 6 mV at 3 sigma |
| S_PARK | same pair | OTA_OUT | VPARK | none (closed) |

S_CAL's NMOS drain on VCTRL is reverse biased to the substrate by VCTRL itself (0.46 to 0.97 V
over the locked corners), and its PMOS drain to the n-well by VDDA - VCTRL. These junctions
are biased the same way while running, since the park holds OTA_OUT on VCTRL outside every
calibration phase.

We keep the park through idle because the OTA's output goes nowhere once its tail is off: its
NMOS load would pull OTA_OUT towards VSSA, and up to about 1 V would then stand across the open
S_CAL. The subthreshold current of an off switch grows as 1 - exp(-V_DS / V_T), so a few
millivolts across it give a few percent of what a volt gives. With the park the channel term
drops below the junction terms.

Note that the park follower stays on in idle for this reason. It costs 1 uA, which the idle
power figure includes.

## Leakage at ff_hot

The idle bench reads VCTRL 20 us into the idle and again at its end, 10 ms later, on the
extracted IP (commit 156df7f, `signoff sim signoff/whiteslope.toml idle`):

| corner | load | locked VCTRL | VCTRL change over 10 ms | net current onto C_CAL (260 pF) |
|---|---|---|---|---|
| ff_hot | 0.7 | 0.965 V | +0.019 mV | about +0.5 pA |
| ff_hot | 1.3 | 0.940 V | +0.021 mV | about +0.5 pA |
| ss_hot | 0.7 | 0.494 V | +0.034 mV | about +0.9 pA |
| ss_hot | 1.3 | 0.465 V | +0.036 mV | about +0.9 pA |
| tt | 1.0 | 0.621 V | +0.032 mV | about +0.8 pA |

VCTRL rises at every corner, so the current flows in from the VDDA side (the PMOS junction on
the n-well). It is largest where VCTRL is lowest, because there VDDA - VCTRL is largest. The
figure is what the kit's models carry for these junctions and channels, together with
ngspice's gmin, and the bench does not separate them. A rise of VCTRL lowers the ramp current, so
the first ramp end after idle sits high. With the loop's D of about 4 V/V, 0.036 mV of VCTRL is
about 0.15 mV of ramp end.

VCTRL also swings by up to about 1 mV for a few microseconds as idle starts, when the columns'
supply collapses and kicks the bias lines. It comes back to within a few microvolts of where it
was, since that is charge moved and returned through capacitance, so the bench reads the droop
from 20 us into the idle.
