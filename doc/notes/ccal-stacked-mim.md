# Stacked MIM units of C_CAL

Each of the 104 units of ws_ccal is a cap_mim_m3_1 with a cap_mim_m3_2 drawn over it by the
kit's generators. The shared metal4 is VCTRL, metal3 below and metal5 above are VDDA. Every
generated unit brings its own bottom-plate contact strip, metal4 on the right of the capm
unit and metal4 with metal5 on the right of the cap2m unit. The cap2m unit is therefore
mirrored, so that its strip lies on the left.

Placed concentric, the capm strip (VDDA on metal4) sat 1.16 um from cap2m, and Magic's full
rules ask for 1.34 um between cap2m and unrelated metal4 (cap2m.11). The cap2m unit now sits
0.2 um left of the capm unit. We checked in Magic (style drc(full)) that the stack is legal as
drawn: no errors on the array, while a copy with the cap2m unit 0.6 um to the right, where
the capm contact crosses the cap2m edge, is flagged under cap2m.8 as well as cap2m.11.
`signoff run signoff/ws_ccal.toml` finds no error in either deck. The script was also run
with 60 and 32 units (a partial top row) and stayed clean and connected.

## Capacitance

The `ccal` bench reads the capacitance between VCTRL and VDDA at 10 kHz. The schematic
figures come from `signoff sim signoff/ws_ccal.toml ccal --schematic`, the extracted ones
from `signoff run signoff/ws_ccal.toml`.

| netlist | tt | ss (cap high) | ff (cap low) |
|---|---|---|---|
| schematic | 260.0 pF | 292.1 pF | 229.6 pF |
| extracted layout | 272.7 pF | 304.8 pF | 242.4 pF |

Magic adds about 13 pF of wiring between VCTRL and VDDA (7.8 pF with the first array of 64
units). About 6 pF of it is the metal3 to metal4
and metal4 to metal5 overlap inside the MIM units, which its extraction counts on top of the
devices although the capm and cap2m top plates stand between those layers. A single unit
extracted by Magic with and without its MIM layers shows the same 126 fF of wiring, of which
94 fF is that overlap. The extracted figure therefore reads about 4% high.

The row holds the drawn array between 229 pF, the schematic's value at the low MIM corner,
which bounds the C_CAL share of the ramp-end noise, and 307 pF, 5% above the schematic's
value at the high corner, which bounds the loss of loop gain at ss_hot. The limits follow
C_CAL and must move with it.
