# Comparator tails from wide PMOS devices

A single wide pfet_01v8 on VBP does not carry its width ratio of the unit current. At tt, a
W=10 L=2 device gave 3.3 uA where 5 uA was meant, and W=4 gave 1.56 uA (schematic, ws_comp
block runs). The unit that VBP is defined on (W=2 L=2) sits near threshold, where narrow-width
and edge effects make the current anything but proportional to W.

Fix: every PMOS current source in ws_comp is built from separate W=2 L=2 units, one per
microampere, the way VBP is defined. The same rule holds for every consumer of VBN and VBP.
