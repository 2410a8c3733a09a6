ws_bias: current of one VBP unit into a drain held at the OTA tail level

* SUPPLY AND REFERENCE
* VSENSE reads what reaches IBIAS past the source's shunt.
VDDA VDDA 0 {vdd}
IREF VDDA IREFS 1u
RREF VDDA IREFS 100meg
VSENSE IREFS IBIAS 0

xbias VDDA 0 IBIAS VBN VBP VBC ws_bias

* VBP UNIT
* 1.4 V is the OTA's TAIL with both inputs at the 0.4 V target (1.32 to 1.49 V over the
* corners, schematic), so the unit works as one of the four tail units.
XUNIT DRAIN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VHOLD HOLDS 0 1.4
RHOLD DRAIN HOLDS 100

* VBN AND VBC LOADS
* The comparators' VBN gates and the sink's VBC cascode gates draw no DC current.
CVBN VBN 0 150f
CVBC VBC 0 60f

.control
set num_threads=1
op
let unit_ua = 1e6 * i(VHOLD)
let ibias_ua = 1e6 * i(VSENSE)
let ratio = i(VHOLD) / i(VSENSE)
let vbp_v = v(VBP)
let vbn_v = v(VBN)
let vbc_v = v(VBC)
echo "bias_unit_ua = $&unit_ua"
echo "bias_input_ua = $&ibias_ua"
echo "bias_unit_ratio = $&ratio"
echo "bias_vbp_v = $&vbp_v"
echo "bias_vbn_v = $&vbn_v"
echo "bias_vbc_v = $&vbc_v"
.endc

.end
