# OUT capacitance from the drain contact strips

The first ws_ota layout contacted every drain column over the full finger width, as the
kit's generator does by default. `signoff extract signoff/ws_ota.toml` then put 66 fF of
wiring on OUT, and the capacitance at OUT read 315.2 fF at tt (extracted, 1 kHz, OUT held at
0.65 V). Most of the wiring was not the buses: each OUT column runs 25 um (pair) or 12.5 um
(cascodes) beside two L=1 gates, so the local interconnect and metal1 of its contact strip
couple to the gate poly and to the next column. Extracted: 16.3 fF to INN, 15.5 fF to DIODE
(the NMOS gates), 12.1 fF to PB and 12.6 fF to NB2.

Fix: the L=1 cells are drawn with diffcov, viasrc and viadrn at 50% in the pair and 60% in the
cascode groups, both sides alike, and the drain buses moved inside the shorter columns.
OUT wiring fell to 45.5 fF (9.4 fF to INN, 10.2 fF to DIODE, 8.3 fF to PB, 8.1 fF to NB2) and
the capacitance at OUT to 297.6 fF at tt. The series resistance of the shorter contacts is
negligible at 2 uA a side.

The change first broke LVS: the dummy fingers of the cascode row had been joined to the VSSA
rail by metal1 stubs that reached only the end of a full-height column, and their shortened
columns were left floating. The stubs now run to the middle of the finger.
