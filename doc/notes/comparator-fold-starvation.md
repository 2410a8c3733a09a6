# Comparator fold sources emptied in saturation

With 3 uA fold sources, one branch of the folded cascode emptied while the comparator sat
far from its trip point. The PMOS input device then went into triode, its input capacitance
roughly tripled (to about 55 fF) and recovery slowed (schematic, ws_comp block runs at tt).
A first NMOS cascode diode also left only about 0.1 V across the bottom mirror, which gave a
1.1 mV systematic offset in the PMOS input range.

Fix: the fold sources carry 5 uA each, more than both input tails together, so neither branch
empties. The bottom-mirror cascode diode is a W=0.42 L=8 device, which gives the mirror its
headroom back.
