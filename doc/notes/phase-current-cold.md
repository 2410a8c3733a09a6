# Phase input current at 0 C

The phase_levels bench prints the extra VDDA current of ws_switch's input inverters in uA.
At 0 C it is 0.0004 to 0.0008 uA, and signoff read so small a figure as one printed without
its unit prefix and left the row unmeasured (ss_passives_low and ss_cold_high_supply in the
first crossing runs; ss_cold would have done the same in CI).

Fix: the bench declares the figure as printed (`as_printed` in signoff/whiteslope.toml),
with the reason beside it. The figure itself did not change.
