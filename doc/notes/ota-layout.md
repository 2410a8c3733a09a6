# ws_ota layout

The OTA is drawn by `layout/ws_ota.tcl` from the kit's pfet_01v8 and nfet_01v8 generators,
placed as cells, wired by hand and flattened into one cell. The block is 210 by 86 um
(17,992 um2 of drawn area). From top to bottom it holds the tail source in its own VDDA well,
the input pair in a well on TAIL, the L=1 drain segments of the NMOS load, and the L=20
segments of the load in two half-rows.

## Floorplan

| row | devices | arrangement |
|---|---|---|
| tail | 4 x pfet W=2 L=2 | one diffusion, a shorted dummy finger at each end |
| input pair | 16 stacks of W=25 (L=8 under L=1), 8 a side | A B B A A B B A A B B A A B B A, one diffusion, a dummy stack at each end |
| load, L=1 | 32 fingers of W=12.5, 16 a side | groups of 8, A B B A, a dummy finger at each end |
| load, L=20 | 2 units of 4 gates, W=15, in two half-rows | A B B A, a dummy gate at each end of both half-rows |

A is the INP side (drain DIODE), B the INN side (drain OUT).

- Input pair: each stack is TAIL, the L=8 segment, PA or PB, the L=1 segment and the drain,
  all on one diffusion. Two stacks of opposite sides share a TAIL column, and the units are
  mirrored in turn, so that neighbouring units share a drain column. Every OUT column is
  shared by two stacks, and side A's drains take the two row ends. Only the L=1 segments of
  the two end stacks see a diffusion end, and they are cascodes, so their share of the offset
  is small. The dummy stacks have every terminal on TAIL.
- The pair's gates are contacted on top for side A and below for side B, so the INP and INN
  buses are mirror images of each other about the row. Extracted, INP has 121.7 fF of
  wiring and INN 119.5 fF.
- NMOS L=20 units: N2A, N1A, VSSA, N1B, N2B and its mirror image, each on a diffusion of its
  own, so that every stack has its N2 column at a diffusion end. Each unit is drawn in two
  W=15 half-rows with a substrate tap between them, and its columns run through both.
- Taps: every finger is at most 14 um from a tap contact (LU.2, LU.3). The pair's taps are
  on TAIL, above and below the row. The tap between the L=20 half-rows is local interconnect
  only, and the source columns and side rails reach it through contacts.

## Routing

- OUT is the drain bus of the pair (metal2), one metal3 drop of 16.8 um at x = 0 and the
  drain bus of the middle two cascode groups. It is labelled on the metal3 drop.
- DIODE is one metal3 riser at x = 3 um from the pair's drain bus through the cascode drain
  bus to the gate bars of all three NMOS rows. N2A and N2B drop from the cascode groups to
  the L=20 units on risers of their own.
- The L=1 drain segments are contacted over half their width in the pair and 60% in the
  cascode groups (see the note on OUT contact coverage).
- Ports: VDDA, VBP, INP and INN at the left edge (metal1 and metal2), VSSA on the bottom rail
  (metal1), OUT on metal3 inside the block.

## Results

From `signoff run signoff/ws_ota.toml`: zero DRC errors (Magic full rules and the KLayout
deck), LVS match of 14 merged devices and 6 ports, 1192 fF of wiring, of which 599 fF is the
TAIL well to the substrate. The input offset row reads -0.44 to 0.40 mV over 20 mismatch
samples at tt (sigma 0.27 mV) against +-4 mV. With `--schematic` the same bench reads -0.58
to 0.42 mV (sigma 0.26 mV). Without mismatch the extracted offset is -0.016 to -0.001 mV over
the five corners.

The same bench reads the capacitance at OUT at 1 kHz (`signoff sim signoff/ws_ota.toml
offset --samples 0`, with and without `--schematic`):

| corner | schematic (fF) | extracted (fF) |
|---|---|---|
| tt | 326.1 | 298.3 |
| ss_cold | 338.8 | 304.9 |
| ss_hot | 346.3 | 308.9 |
| ff_cold | 307.2 | 288.6 |
| ff_hot | 312.9 | 291.3 |

The layout is lower than the schematic, whose drain areas are those of single W=200 devices,
although 45.5 fF of wiring is added. Most of OUT is the devices: the gate overlap and
junctions of the two W=200 L=1 drain segments.

With both drawn blocks listed as [[cell]] layouts in a copy of the whiteslope configuration
(not committed), `signoff sim ... charge --corner ss_cold` reads 103.7 fC per phase, against
116.2 fC from `signoff sim signoff/whiteslope.toml charge --corner ss_cold`, where every
block is simulated from its schematic. The charge row stays far from its 4 fC.

The extracted OTA was also run through a copy of the `ota` bench of the whiteslope
configuration, without its tail probe (see below), at all five corners. Against the
schematic, gm differs by at most 0.5% (34.2 against 34.2 uS at tt), the 52 dB output range by
at most 5 mV (0.210 to 1.240 V at tt, 0.240 to 1.110 V at ff_hot in both) and the gain peak by
at most 0.1 dB.

The `ota` bench (benches/ota_sign.sp) reads the tail's vdsat through
`@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat]`, which does not exist in the extracted netlist,
where Magic renumbers the devices. Once ws_ota's layout is listed in the whiteslope
configuration, that line voids every run of the `ota` bench.
