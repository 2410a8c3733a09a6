# ws_sink layout

The sink is drawn by `layout/ws_sink.tcl` from the kit's nfet_01v8 and pfet_01v8 generators
and guard ring, placed as instances, wired by hand and flattened into one cell, so that
`make layout` leaves only ws_sink.mag and ws_sink.gds in build/layout. The mirror fills the
guard ring and the booster sits above the ring's top side, over the output unit. The block
is 297.25 by 59.75 um (17,761 um2).

## Floorplan

Both mirror rows use the same 42 um unit pitch and the same slot order:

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

The booster is placed in three groups above the ring, between x = 8.7 and 39.8 um:

| group | devices | arrangement |
|---|---|---|
| load | MLA, MLB, nfet W=2 L=4 | side by side in the same orientation, a dummy at each end, gates contacted below |
| pair | MBA, MBB, pfet W=4 L=2 | side by side in the same orientation, a dummy at each end, in an n-well on BT |
| tail | MBT1, MBT2, pfet W=2 L=2 | two fingers on one diffusion with the BT drain between them, in an n-well on VDDA |

MLA lies under MBA and MLB under MBB, with their drain columns on the same x. The dummies of
the load have every terminal on VSSA, those of the pair on BT.

## What the booster's placement needed

- Short inputs. XOUT exists only at the output unit in the middle of the row, so a booster at
  the end of the row would have needed some 150 um of XOUT. Over the output unit, XOUT rises
  on one metal3 riser at x = 18 um from the output cascode's source bus to MBA's gate, and
  XIN on one at x = 24 um from the source bus of the input unit to the right to MBB's gate.
  Both risers are about 18 um long and clear of the cascode column vias below them. The
  extracted netlist gives 22.8 fF on XOUT and 94.6 fF on XIN, most of it the mirror's own
  buses.
- Drains in straight columns. The gate contact bar of an L=2 or L=4 device leaves only
  0.08 um beside a drain column, so no column can pass it. The loads are contacted below and
  the pair above, so VCG (MBA to MLA) and BD (MBB to MLB) are straight metal1 columns
  between the rows. The loads' sources therefore reach the ring on short metal2 stubs, and
  MLB's drain joins the gate bar right below it.
- Tap reach. The load row is 0.75 um above the ring's metal, so the ring is its substrate
  tap, within 3 um of every point of its diffusion (LU.2). Each well has a tap strip of its
  own above its devices, on BT and on VDDA, at most 5.3 um from any p-diffusion (LU.3).
- N-well spacing. The BT and VDDA wells are 2.6 um apart, against the 1.27 um that wells on
  different nets need, and both wells stay 0.49 um from the load row's n-diffusion (0.34 um
  needed).
- Bounding box. The booster adds 8.5 um of height across the whole 297 um of the row. We
  kept it there because any place at the row's ends makes XOUT long.

## Routing

- OUT is the drain strap of the middle cascode and one metal3 stub to the ring's top edge.
  No IIN wire is near it, and the extracted netlist gives 9.4 fF of OUT wiring in all.
- FB leaves the output cascode's gate bar on metal2 at y = 19.3 um and rises on metal3 at
  x = 13.5 um to the booster, where it ends 5.6 um from VCG, so that the level above joins
  the two with a short wire. FB carries 30.8 fF, of which 7.1 fF is to OUT and 8.5 fF to
  XOUT, mostly the cascode's own gate bar beside its columns.
- BT is one metal2 bus under the pair's source vias that runs on to the tail's drain.
- The input cascode drains of each half reach the IIN feed by a riser, and the feed joins the
  halves below the cascode row. Only the left riser continues to the two gate buses of the
  main rows, so no drain current flows along a gate bus and every main gate sees the same
  voltage. By estimate, the full 17.7 uA on a 0.4 um gate bus would have put the outer
  gates some tenths of a millivolt from the output unit's, several tenths of a percent of
  mirror error at the main devices' V_OV of 0.14 V.
- VSSA leaves the source columns on a 2 um metal2 bus to the ring at both sides.

| port | layer | place |
|---|---|---|
| VDDA | metal1 | tail's tap strip |
| VSSA | metal1 | ring, bottom side |
| VBP | metal1 | tail's gate bar |
| VBC, IIN | metal2 | left edge |
| OUT | metal3 | ring's top edge, x = 0 |
| VCG | metal1 | MBA to MLA drain column, between the booster rows |
| FB | metal3 | top of the FB riser, beside the load row |

## Results

From `signoff run signoff/ws_sink.toml` on commit 3d5a213 (extracted layout, all five
corners): zero DRC errors (Magic full rules and the KLayout deck), an LVS match of 21 merged
devices and 8 ports, 479.3 fF of wiring, and a mirror ratio of 0.99957 (ss_hot) to 0.99981
(ff_cold) against the row's 0.98 to 1.02. Mismatch is not simulated by this row.

`signoff sim signoff/ws_sink.toml mirror --schematic` on the same commit gives the schematic's
figures beside the extracted ones of that run. The bench holds VBC at 0.87 V, takes VBP from
a PMOS diode at 1 uA and closes the booster from VCG to FB.

| corner | R_OUT schematic (GOhm) | R_OUT extracted (GOhm) | knee schematic (V) | knee extracted (V) |
|---|---|---|---|---|
| tt | 9.88 | 9.34 | 0.2214 | 0.2212 |
| ss_cold | 6.82 | 6.51 | 0.2012 | 0.2008 |
| ss_hot | 9.32 | 8.72 | 0.2470 | 0.2466 |
| ff_cold | 9.52 | 9.07 | 0.2113 | 0.2112 |
| ff_hot | 11.06 | 10.48 | 0.2574 | 0.2573 |

The whole configuration's sink and booster benches at tt, from `signoff sim
signoff/whiteslope.toml sink --corner tt` and `booster --corner tt` on commit 3d5a213, each
with and without `--schematic`. In the extracted runs ws_sink, ws_switch, ws_vi, ws_ota and
ws_ccal come from their layouts.

| figure | schematic | extracted |
|---|---|---|
| sink output resistance, load 0.7 (GOhm) | 23.67 | 19.44 |
| sink output resistance, load 1.3 (GOhm) | 15.48 | 13.53 |
| knee, load 0.7 (V) | 0.2240 | 0.2232 |
| knee, load 1.3 (V) | 0.2279 | 0.2269 |
| booster phase margin, least (deg) | 66.4 | 67.1 |
| booster unity-gain frequency at that point (MHz) | 2.60 | 2.51 |
| booster start (clocks) | 293.6 | 297.0 |

The least output resistance lies at 0.45 V in every run. The extracted figure is lower for
two reasons, both in the model's width bins rather than in the wiring:

- The sink's own fingers. A trial schematic with the cascodes split into six W=10 fingers and
  the main devices into two W=15 fingers reads 20.9 GOhm at load 0.7, against 21.0 GOhm with
  the extracted sink alone and 23.7 GOhm for the schematic.
- S_RST's four W=2 fingers. The switch draws its W=8 reset device as four fingers, whose
  off-state leakage rises faster with V_DS than that of one W=8 device and adds about 4 pS
  across RAMP. A trial schematic with four W=2 fingers reads 21.6 GOhm, against 21.7 GOhm
  with the extracted switch alone.

The trials are ngspice runs of the decks that `signoff sim` wrote for load 0.7, with the
blocks exchanged between the two runs' cell files, and are not committed. The extracted
booster has a slightly lower unity-gain frequency, because the wiring adds to VCG and FB,
so its phase margin is 0.7 degrees higher.
