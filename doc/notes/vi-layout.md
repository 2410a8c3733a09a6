# ws_vi layout

The V-to-I branch is drawn by `layout/ws_vi.tcl` from the kit's pfet_01v8 and
res_high_po_0p69 generators, flattened into one cell of 21 by 24 um (494 um2), all in one
n-well on VDDA.

- The four W=40 L=1 devices are eight W=20 fingers on one diffusion, SRC and IOUT columns in
  turn, with a shorted dummy finger at each end (see the note on the dummy fingers). Taps on
  VDDA run above and below the row, and no finger is more than 11 um from one (LU.3).
- R_S (W=0.69 L=14) is the middle of three resistors from one generator call, in the
  generator's own n-type guard ring. The outer two are dummies with both ends on VDDA. The
  ring and the taps tie the well, and with it the resistor body, to VDDA.
- VCTRL joins the eight gates on metal1 and leaves on metal2; IOUT and SRC are metal2 buses
  over the fingers. VDDA is the top rail (metal1), VCTRL and IOUT are labelled at the left
  edge on metal2.

## Results

From `signoff run signoff/ws_vi.toml`: zero DRC errors (Magic full rules and the KLayout
deck) and an LVS match. The extracted wiring is 9.5 fF from IOUT to VCTRL, 9.8 fF from IOUT
to SRC and 9.6 fF from VCTRL to SRC, which C_CAL and the sink input swamp.

The `vi` bench holds IOUT at 0.75 V, the sink input at 17.7 uA, and reads VCTRL and the
ratio D = (dI/dVCTRL) / I where the branch carries 17.7 uA (`signoff sim signoff/ws_vi.toml
vi`, with and without `--schematic`):

| corner | VCTRL schematic (V) | VCTRL extracted (V) | D schematic (1/V) | D extracted (1/V) |
|---|---|---|---|---|
| tt | 0.6255 | 0.6269 | 4.592 | 4.593 |
| ss_cold | 0.3684 | 0.3697 | 4.361 | 4.363 |
| ss_hot | 0.5085 | 0.5098 | 3.972 | 3.973 |
| ff_cold | 0.7937 | 0.7952 | 5.256 | 5.257 |
| ff_hot | 0.9365 | 0.9380 | 4.751 | 4.753 |

The row holds D between 3.2/V, which keeps the loop gain above 0.25 at ss_hot, and 5.5/V,
5% above the schematic at ff_cold where the ramp-end noise grows with the loop gain. The
extracted branch needs 1.4 mV more VCTRL for the same current, and its ratio agrees with the
schematic within 0.05%.
