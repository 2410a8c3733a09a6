# Planted OTA swap stopped reaching the benches

Once ws_ota was simulated from its extracted layout, the planted fault ota_inputs_swapped,
which exchanged INP and INN in xschem/ws_ota.sch only, no longer changed the simulated OTA.
The faults check of `.ci/run` on a clean clone of 5d617c4 failed: no row moved for
function_typical or bottom_error, and ota_sign gave no value, since the patched schematic no
longer matched the layout and the extracted netlist lost the schematic's net names.

Fix: the patch makes the slip in both views, as a designer following a wrong schematic would:
the gate labels in the schematic and the INP and INN port labels in layout/ws_ota.tcl. LVS
still matches, the extracted OTA's sign is reversed (ota_sign -1 at tt), and the three fault
entries rebuild with `make netlist layout`. The clean clone of 6a79917 catches all three.
