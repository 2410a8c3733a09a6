* whiteslope switch: RAMP charged to VTOP by S_RST within the reset phase

.param t_start = 0
.include $ROOT/benches/supplies.inc
.param c_tot = 117p

* PHASES
* Reset alone, from a ramp that ended at the target. The sink is off during reset.
vphi_rst phi_rst_drive 0 pulse(0 {vdd} {10 * tclk} {t_edge} {t_edge} {n_rst * tclk} 1)
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp PHI_RAMP 0 200
rphi_smp PHI_SMP 0 200
rphi_cal PHI_CAL 0 200

* NEIGHBOURS
* Worst C_TOT: C_L at load 1.3, C_O at the high MIM corner and the RAMP wiring.
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN VBC VCG OTA_OUT
+ VCTRL VPARK ws_switch
ctot RAMP 0 {c_tot}
vbc_source vbc_supply 0 0.9
rbc vbc_supply VBC 10k
cvcg VCG 0 300f
cinn OTA_INN 0 200f
cout OTA_OUT 0 190f
ccal VCTRL VDDA 160p
vpark_source vpark_supply 0 0.6
rpark vpark_supply VPARK 10k
.ic v(RAMP) = 0.4 v(VCTRL) = 0.6

* END OF THE RESET PHASE
.param t_end = {10 * tclk + t_edge + n_rst * tclk}
vtime_end time_end 0 {t_end}

.control
set num_threads=1
op
let t_end = v(time_end)
set t_end = "$&t_end"
let t_stop = t_end + 10n
set t_stop = "$&t_stop"
tran 1n $t_stop
* Measures keep seven digits, so the difference is taken before measuring.
let shortfall = v(VTOP) - v(RAMP)
meas tran error find shortfall at=$t_end
let error_uv = 1e6 * error
echo "reset_error_uv = $&error_uv"
.endc

.end
