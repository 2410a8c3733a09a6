* whiteslope idle gate: comparator header drop while running, then the OTA bias and the header back after idle

.param t_start = 0
.include $ROOT/benches/supplies.inc

* PHASE
* Running for 2 us, idle for 4 us, then running again.
.param t_idle = 2u t_wake = 6u
vphi_idle phi_idle_drive 0 pwl(0 0 {t_idle} 0 {t_idle + t_edge} {vdd} {t_wake} {vdd}
+ {t_wake + t_edge} 0)
rphi_idle phi_idle_drive PHI_IDLE 200

* BIAS
* A kit diode of ws_bias's VBP unit, from the 1 uA reference.
xmbias VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_vbp VBP 0 1u
cvbp VBP 0 1p

* NEXT STAGES
* The OTA's four tail units on VBP_OTA, and the two columns on VDDA_CMP: their thirty VBP units
* (one W=60 device with their gate area, which also couples the header's edges onto VBP)
* and their VBN units as a sink that brings the total to about 40 uA, with 3 pF.
xmtail1 tail VBP_OTA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 tail VBP_OTA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 tail VBP_OTA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4 tail VBP_OTA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtail tail 0 0.6
xmcolumn_p column_drain VBP VDDA_CMP VDDA_CMP sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
vcolumn_drain column_drain 0 0.6
icolumn_ref VDDA column_gate 5u
xmcolumn_diode column_gate column_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcolumn_n VDDA_CMP column_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
ccolumn VDDA_CMP 0 3p

xidle VDDA 0 PHI_IDLE VBP VBP_OTA VDDA_CMP ws_idle

.control
set num_threads=1
tran 2n 10u
let tclk = v(time_clock)[0]

* RUNNING
let drop = v(VDDA) - v(VDDA_CMP)
let gate_offset = v(VBP) - v(VBP_OTA)
meas tran drop_running find drop at=1.9u
meas tran column_current find i(vcolumn_drain) at=1.9u
meas tran tail_current find i(vtail) at=1.9u
meas tran gate_running find gate_offset at=1.9u

* IDLE
let tail_off = v(VDDA) - v(VBP_OTA)
meas tran tail_off_idle find tail_off at=5.9u
meas tran header_idle find v(VDDA_CMP) at=5.9u

* WAKE
* Clocks from the fall of PHI_IDLE until VBP_OTA is within 1 mV of VBP and VDDA_CMP within
* 1 mV of its running level, for good.
let settled = (abs(gate_offset - gate_running) lt 1m) & (abs(drop - drop_running) lt 1m)
let unsettled = (time gt 6u) & (settled eq 0)
meas tran last_unsettled when unsettled=0.5 fall=last
let wake_clocks = (last_unsettled - 6u) / tclk
let header_drop_mv = 1000 * drop_running
let tail_off_mv = 1000 * tail_off_idle
let gate_offset_mv = 1000 * gate_running
echo "header_drop_mv = $&header_drop_mv"
echo "gate_offset_mv = $&gate_offset_mv"
echo "tail_off_mv = $&tail_off_mv"
echo "idle_wake_clocks = $&wake_clocks"
.endc

.end
