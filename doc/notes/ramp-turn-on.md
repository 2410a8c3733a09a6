# Ramp turn-on disturbed the sink mirror

The first locked ramps read 1.6 to 2.7 mV of INL at every corner (schematic, `inl` bench),
all of it at the start: for 1 to 1.5 us after PHI_RAMP rose, the slope was about 20% steep.
When ws_switch connects VCG to VBC, the output cascode gate (W=80 L=8, about 5 pF) takes its
charge from VBC, which held about 20 pF of input cascode gates and was fed by 1 uA. VBC fell
from 0.85 to 0.64 V and took about 2.5 us to recover. The input main devices were pushed near
triode, the mirror gate rose 13 mV and the output current followed.

Fix: the sink cascodes shrink to W=60 L=6 (still W/L = 10, in weak inversion), and the VBC
branch of ws_bias carries 4 uA instead of 1 uA. VBC still dips by about 0.18 V but is back
within 0.3 us, before the ramp reaches 1.35 V where the fit starts. INL is now 0.06 to
0.37 mV over the corners and loads 0.7 and 1.3. Shorter cascodes (W=10 L=1) gave the same
INL but only 0.3 GOhm of output resistance, so they were not used.
