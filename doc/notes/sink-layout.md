# ws_sink layout

The sink is drawn by `layout/ws_sink.tcl` from the kit's nfet_01v8 generator and guard ring,
placed as instances, wired by hand and flattened into one cell, so that `make layout` leaves
only ws_sink.mag and ws_sink.gds in build/layout. The block is 297 by 51 um (15,272 um2).

## Floorplan

Both rows use the same 42 um unit pitch and the same slot order:

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| unit | dummy | input | input | output | input | input | dummy |

The output unit sits on the centroid of the four input units, so a linear gradient along the
row gives the output the mean of the inputs. Every unit has the same orientation and its own
diffusion, so all units see the same edges and the same current direction.

- Main devices: each unit is X, A, MID, B, S on one diffusion, the two L=20 gates in series,
  so the mid node is a single contacted strip. Each W=30 device is two W=15 fingers, one in
  each of two half-rows with a substrate tap between them (see the latch-up note). The
  columns run through both half-rows as one metal1 line, so each unit is symmetric about the
  tap and a vertical gradient cancels within every unit.
- Cascodes: each W=60 L=6 device is six W=10 fingers, sources on the outer and even columns,
  placed above its main unit.
- Dummy units at both ends of both rows have every terminal on VSSA.

## Routing

- RAMP is the drain strap of the middle cascode and one metal3 stub to the top edge. No IIN
  wire is near it: the extracted netlist has no RAMP to IIN capacitance and 9 fF of RAMP
  wiring in all.
- XOUT is one metal3 drop from the output cascode to the X column below it, and MIDOUT is the
  output unit's own mid column.
- The input cascode drains of each half reach the IIN feed by a riser, and the feed joins the
  halves below the cascode row. Only the left riser continues to the two gate buses of the
  main rows, so no drain current flows along a gate bus and every main gate sees the same
  voltage. By estimate, the full 17.7 uA on a 0.4 um gate bus would have put the outer
  gates some tenths of a millivolt from the output unit's, several tenths of a percent of
  mirror error at the main devices' V_OV of 0.14 V.
- VSSA leaves the source columns on a 2 um metal2 bus to the ring at both sides.
- Ports: VSSA on the ring (metal1), IIN and VBC on the left edge (metal2), RAMP on the top
  edge (metal3), VCG on the right edge (metal2).

## Results

From `signoff run signoff/ws_sink.toml` (extracted layout, all five corners): zero DRC
errors (Magic full rules and the KLayout deck), LVS match of 15 merged devices and 5 ports,
454.9 fF of wiring, and a mirror ratio of 1.0001 at every corner against the row's 0.98 to
1.02. Mismatch is not simulated by this row.

`signoff sim signoff/ws_sink.toml mirror`, with and without `--schematic`, compares the
extracted netlist with the schematic:

| corner | R_OUT schematic (GOhm) | R_OUT extracted (GOhm) | headroom schematic (V) | headroom extracted (V) |
|---|---|---|---|---|
| tt | 0.176 | 0.174 | 0.2507 | 0.2508 |
| ss_cold | 0.158 | 0.154 | 0.2331 | 0.2333 |
| ss_hot | 0.0824 | 0.0807 | 0.2875 | 0.2878 |
| ff_cold | 0.263 | 0.262 | 0.2339 | 0.2338 |
| ff_hot | 0.0983 | 0.0983 | 0.2874 | 0.2874 |

The extracted output resistance is up to 3% lower (ss_cold) because the model sees W=10 and
W=15 fingers where the schematic has single W=60 and W=30 devices. With nf=6 on the cascodes
and nf=2 on the main devices in the schematic (a trial netlist, not committed), the schematic
gives 0.174 GOhm at tt and 0.155 GOhm at ss_cold, within 0.6% of the layout, and LVS still
matches.

These figures come from a bench with VBC and VCG at a fixed 0.87 V and 17.7 uA into IIN, so
the output resistance here is that of the sink at 4.4 uA, not the sink row of the whiteslope
configuration, which takes its bias from ws_bias and its current from ws_vi.
