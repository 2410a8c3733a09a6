# Netlists without junction areas

The first netlists of ws_ota and ws_switch carried no ad, as, pd or ps on any device. With
`set lvs_netlist 1`, xschem writes each kit device in the kit's LVS format, which leaves the
junction areas out, so those cells simulated with zero drain and source junctions. The other
cells had kept theirs only because each instance carried its own format string.

Fix: the Makefile netlists with `set top_is_subckt 1; set lvs_netlist 0`, which writes the
symbols' full templates with their area expressions and keeps the subcircuit ports in order.
Every MOS device of every cell now has ad and as in build/netlist.
