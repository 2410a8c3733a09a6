* whiteslope switch: RAMP charged to VTOP by S_RST within the reset phase

.param t_start = 0
.include $ROOT/benches/supplies.inc
.param c_tot = 117p

* PHASES
* Reset from a ramp that ended at the target. The sink is on RAMP through reset, so its
* current runs through S_RST. Reset is held three times as long so that RAMP also reaches the
* level it settles to.
vphi_rst phi_rst_drive 0 pulse(0 {vdd} {10 * tclk} {t_edge} {t_edge} {3 * n_rst * tclk} 1)
rphi_rst phi_rst_drive PHI_RST 200
vphi_ramp phi_ramp_drive 0 pulse(0 {vdd} {10 * tclk} {t_edge} {t_edge} {3 * n_rst * tclk} 1)
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp PHI_SMP 0 200
rphi_cal PHI_CAL 0 200

* SINK
* A kit transistor mirror stands for ws_sink at the largest ramp current, 5.2 uA.
isink_bias VDDA sink_gate 5.2u
xmsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=30 L=4 nf=1
xmsink SINK sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=30 L=4 nf=1

* NEIGHBOURS
* Worst C_TOT: C_L at load 1.3, C_O at the high MIM corner and the RAMP wiring.
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT
+ VCTRL VPARK ws_switch
ctot RAMP 0 {c_tot}
cinn OTA_INN 0 200f
cout OTA_OUT 0 190f
ccal VCTRL VDDA 160p
vpark_source vpark_supply 0 0.6
rpark vpark_supply VPARK 10k
.ic v(RAMP) = 0.4 v(VCTRL) = 0.6

* END OF THE RESET PHASE
.param t_end = {10 * tclk + t_edge + n_rst * tclk}
.param t_settled = {10 * tclk + t_edge + 3 * n_rst * tclk}
vtime_end time_end 0 {t_end}
vtime_settled time_settled 0 {t_settled}

.control
set num_threads=1
op
let t_end = v(time_end)
let t_settled = v(time_settled)
set t_end = "$&t_end"
set t_settled = "$&t_settled"
let t_stop = v(time_settled) + 10n
set t_stop = "$&t_stop"
tran 1n $t_stop
* Measures keep seven digits, so the difference is taken before measuring.
let shortfall = v(VTOP) - v(RAMP)
meas tran offset find shortfall at=$t_settled
let remaining = shortfall - offset
meas tran error find remaining at=$t_end
let error_uv = 1e6 * error
let offset_mv = 1e3 * offset
echo "reset_error_uv = $&error_uv"
echo "reset_offset_mv = $&offset_mv"
.endc

.end
