# ws_comp layout

The column comparator is drawn by `layout/ws_comp.tcl` from the kit's pfet_01v8,
pfet_01v8_lvt, nfet_01v8 and nfet_03v3_nvt generators, placed as single-finger cells and
flattened into one cell. The block is 44.0 by 41.7 um (1832 um2). Six rows of devices alternate
with six channels of metal2 tracks. Each row faces one channel with its drains and sources
and the other with its gate contacts, and a net that reaches several channels rises on a
metal3 riser of its own.

## Floorplan

| row | devices | arrangement |
|---|---|---|
| p1, VDDA well | 15 pfet W=2 L=2 on VBP (MP3 to MP5, MP9, MP10) | fold sources MP4/MP5 as A B B A A B B A A B on one diffusion, then TP, X and VCN |
| p2, VDDA well | MP6/MP7 (2 x W=2 L=0.5 each), MP8, MP11, MP12 | MP6 and MP7 side by side, each with its drain in the middle column |
| p3, TP well | MP1/MP2, lvt, 2 x W=4 L=1 each | A B B A on one diffusion, a dummy on its own diffusion at each end |
| n1 | MN1/MN2 (2 x W=2 L=1 each), MN4/MN5, MN6, MN7, MN10, MN11, MN12, MN9 | MN1/MN2 A B B A straight below MP1/MP2 with dummies, MN4/MN5 A B B A |
| n2 | 5 nfet W=1 L=2 on VBN (MN3A/B, MN8, MN13, MN14) | MN13 and MN14 side by side, one orientation, a dummy at each side |
| n3, thick oxide | MF1/MF2, nfet_03v3_nvt W=2 L=0.9 | side by side, one orientation, a dummy at each side, all at one pitch |

- The lvt pair sits in a well of its own on TP, tapped at both ends of its row. The VDDA
  well holds p1 and p2 and is tapped along the top rail.
- The natives, their dummies and two thick-oxide substrate taps form one island, so that the
  thick-oxide marker that Magic grows around them in the GDS encloses every native device and
  no thin one. The thin devices of row n2 stay about 2.5 um away.
- Every dummy has all its terminals on one net (TP, VSSA) and its gate tied over the device
  on metal1. The LVS drops them and merges the split fingers back to the schematic's sizes.
- The substrate tap of rows n1 and n2 is a local interconnect strip in the channel between
  them, which the stubs cross. Side rails on metal1 join it to the islands' taps. Every
  diffusion is well within the latch-up reach of a tap (LU.2, LU.3).

## Routing

- INP and INN leave the native gates straight down to the bottom edge on metal1, less than
  2 um each. Extracted, INP has 0.69 fF of wiring: 0.39 fF to VSSA, 0.11 fF to GP (which
  follows it), 0.11 fF to VDDA, 0.04 fF to INN and 0.04 fF to VBN, and none to a net that
  swings at the trip.
- O2 runs on a metal1 riser beside MN7 and MN10 (see `comparator-o2-wiring.md`), with 4.2 fF
  of wiring. The swinging nets X, Y and OUT stay on the right of the block, far from the
  inputs.
- Ports: VDDA on the top rail, VSSA on the left side rail, VBP and VBN on metal2 at the left
  edge, OUT on metal2 at the right edge, INP and INN on metal1 at the bottom edge.

## Results

From `signoff run signoff/ws_comp.toml` on the layout of commit bfc99a1: zero DRC errors
(Magic full rules and the KLayout deck), an LVS match, and 191.4 fF of wiring, of which
19.4 fF is on TP, mostly its well. The configuration's row is the trip charge
(`benches/comp_trip.sp`), which reads -2.1e-5 to 1.1e-5 fC, except -1.3e-4 fC at ff_cold,
against +-0.09 fC. A 50 aF capacitor from INP to OUT, added in a copy of the deck that was
not committed, read 0.085 fC at tt on the first layout (commit 6752be3), so the bench sees a coupling well under the limit.

In the whole configuration, with ws_comp simulated from its extraction (`signoff sim
signoff/whiteslope.toml BENCH --corner tt`, schematic before the layout key on commit
6752be3, extracted after it on commit bfc99a1):

| figure | schematic | extracted |
|---|---|---|
| delay at 1.30 / 0.50 V (`comp`) | 70.6 / 88.4 ns | 84.7 / 105.5 ns |
| comp_delay_difference (`comp`) | -17.9 ns | -20.9 ns |
| supply current (`comp`) | 16.27 uA | 16.28 uA |
| RAMP-side capacitance, mean (`comp_cv`) | 1.24 fF | 1.83 fF |
| comp_input_flatness (`comp_cv`) | 0.103 fF | 0.110 fF |
| comp_image_charge (`comp_cv`) | 1.9e-5 fC | 2.6e-5 fC |
| bank_dark_shift, load 0.7 (`bank`) | -0.001 LSB | 0 LSB |

The comp_delay_difference row reads -20.9 (tt), -10.4 (ss_cold), -9.4 (ss_hot), -19.3
(ff_cold) and -6.7 ns (ff_hot) extracted, against -17.9, -7.7, -7.0, -16.0 and -6.2 ns on
the schematic. Extracted, comp_input_flatness reads 0.106 to 0.144 fF and
comp_image_charge at most 4.9e-5 fC over the five corners (`comp_cv`, commit bfc99a1). The wiring on INP raises the bank's comparator share from 0.32 to 0.47 pF,
which the bank load takes from its linear wire, so C_TOT does not change.
