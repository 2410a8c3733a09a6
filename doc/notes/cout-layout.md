# ws_cout layout

C_O is drawn by `layout/ws_cout.tcl` as 32 stacked units in 8 columns and 4 rows. Each unit
is a cap_mim_m3_1 with a cap_mim_m3_2 over it, both 24.85 um square from the kit's
generators, and the block is flattened into one cell. It is 244.9 by 113.9 um (27,890 um2).

## Shield

RAMP is only on metal4, the shared middle plate of every unit. VSSA is on the three layers
around it:

- metal3, one sheet under the whole block, which is also every capm bottom plate;
- metal5, one sheet over the whole block, which is also every cap2m top plate;
- metal4, a 2.5 um ring around the RAMP plates with via3 and via4 along it, which ties the
  two sheets together.

Each column of four units is one metal4 plate, and the plates join on a 2 um bus below the
array. The bus leaves through a gap in the left side of the ring, where RAMP is labelled on
metal4, still between the two sheets. VSSA is labelled on metal5 at the same edge. The
metal4 contact strips that the generator draws on the right of every capm unit stay. They
are VSSA and lie between the columns.

## Generated contacts

The cap2m generator always draws a bottom-plate contact, metal4 with via4 up to a 1.6 um
metal5 strip. In ws_cout that strip is RAMP on metal5, outside the shield, and it would
short to the metal5 sheet. The bottom plate is the shared metal4 plate anyway, so the script
erases the whole contact (via4, metal5 and its metal4 extension) after flattening. The
cap2m unit is mirrored, so that its contact lies on the left, away from the capm contact.
It sits 0.2 um left of the capm unit, which keeps the capm contact 1.36 um from it
(cap2m.11 asks for 1.34 um).

The erase works on whole layers inside a box, so it must not reach the capm contact of the
column to the left. The column pitch is therefore 30.25 um, which leaves that contact
0.16 um outside the box. At a pitch near 28 um the box would have taken the neighbour's
contact strip with it.

## Capacitance

The `cout` bench reads the capacitance between RAMP and VSSA at 10 kHz, with RAMP at 0.9 V.
The schematic figures come from `signoff sim signoff/ws_cout.toml cout --schematic` at each
corner, the extracted ones from `signoff run signoff/ws_cout.toml` on commit 13db9bc.

| netlist | tt | ss (cap high) | ff (cap low) |
|---|---|---|---|
| schematic | 80.00 pF | 89.88 pF | 70.66 pF |
| extracted layout | 83.60 pF | 93.48 pF | 74.26 pF |

Magic adds 3.60 pF between RAMP and VSSA, 113 fF a unit, and 0.56 fF from RAMP to the
substrate. Magic's extraction of a scratch copy with the MIM layers erased gives the same
3.60 pF, so the figure is plain metal overlap. From Magic's area coefficients (84 aF/um2 metal4 over
metal3, 68 aF/um2 metal5 over metal4), about 3.0 pF of it lies inside the 32 units, where
the capm and cap2m plates stand between those layers and the device models already hold the
capacitance. The wiring proper is about 0.6 pF.

The row holds the drawn array between 70.6 pF, the schematic's value at the low MIM corner,
and 94.3 pF, 5% above its value at the high corner. Below the floor the ramp-end noise,
which was met with C_O at the low corner, would grow. Above the ceiling the larger ramp
current would push the locked VCTRL at ss_cold, load 1.3, more than about 10 mV towards the
OTA's lower edge, a quarter of the 40 mV that vctrl_window holds beyond its limit (schematic
C_O, CI run of 4ac3e0b), at about 2 mV for each percent of C_O with
(dI/dVCTRL)/I = 3.97 /V from ws_vi.

## In the whole circuit

`signoff sim signoff/whiteslope.toml sink --corner tt` and `inl --corner tt` were run with
ws_cout from its schematic and then from its extraction (the layout key in the models
configuration), that is on commit 13db9bc and again with the key of commit 34df038. The
other blocks were the same in both runs:
ws_bias and ws_park from schematics, ws_comp from its schematic in `inl`, the rest
extracted.

| figure (tt) | load | ws_cout schematic | ws_cout extracted |
|---|---|---|---|
| locked VCTRL | 0.7 | 0.6393 V | 0.6314 V |
| locked VCTRL | 1.3 | 0.6133 V | 0.6057 V |
| sink current | 0.7 | 4.177 uA | 4.335 uA |
| sink current | 1.3 | 4.704 uA | 4.863 uA |
| sink output resistance | 0.7 | 0.215 GOhm | 0.186 GOhm |
| sink output resistance | 1.3 | 0.135 GOhm | 0.118 GOhm |
| sink headroom | 0.7 | 0.246 V | 0.249 V |
| sink headroom | 1.3 | 0.256 V | 0.259 V |
| ramp INL, 1.35 to 0.45 V | 0.7 | 0.124 mV | 0.125 mV |
| ramp INL, 1.35 to 0.45 V | 1.3 | 0.129 mV | 0.133 mV |

The 3.6 pF of extracted wiring raises the ramp current by 3.4 to 3.8% and lowers the
locked VCTRL by 7.6 to 7.9 mV at tt, close to the 2 mV for each percent of C_O used for the
row's ceiling. The sink's output resistance falls with the larger current, which moves the
sink_output_resistance row, already open, further from its limit.
