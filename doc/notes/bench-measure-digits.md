# Measured values keep seven digits

The first `switch` bench measured V(VTOP) and V(RAMP) at the end of the reset phase and
printed their difference, which read exactly 0 at tt. ngspice keeps a `meas`
result to seven significant digits, so two levels near 1.4 V differ only in steps of 1 uV.
A measure named `ramp` also replaced the node vector of RAMP in the plot, so later lines
read a constant.

Fix: the bench takes the difference as a vector first and measures that, under a name that
is no node's. The result (0.34 uV at tt on the schematic, from `signoff sim
signoff/ws_switch.toml switch --schematic`) moved by less than 1% with reltol
tightened to 1e-6 or the time step cut to 0.2 ns.
