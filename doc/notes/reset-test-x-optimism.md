# Reset test blind to a missing reset

The first reset test held rst_n high for three clocks over the unknown power-up state and
then asserted it. With the reset of code_valid removed from a copy of ws_ctrl, the test
still counted no unknown output. In those three clocks rst_sync_n was unknown, and Icarus
takes the else branch of `if (!rst_sync_n)`. The sequencer's `unique case` on an unknown
phase fell to its default and loaded START, so ramp_end and then code_valid became 0 before
the reset was asserted, and code_valid kept that value through the reset.

Fix: `tb/ws_ctrl_reset.sv` holds rst_n low from time zero, as a power-on reset does, so no
register is clocked outside reset before the count starts. The same copy now gives 358
unknown bits a run. `tests/test_reset.py` keeps that case and a second one with the reset
of phi_cal removed from ws_seq.
