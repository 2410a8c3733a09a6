* FRAME TIMING (clocks of 180 MHz)
.param tclk = 5.5556n
.param n_rst = 256 n_gap = 4 n_ramp = 4096 n_hold = 8 n_cal = 256
* The sink is on RAMP from the start of reset to t_ramp_off; the ramp falls from t_reset_end, when
* S_RST opens, and counting starts at t_ramp_on.
.param t_reset_end = {n_rst * tclk}
.param t_ramp_on = {(n_rst + n_gap) * tclk}
.param t_ramp_off = {(n_rst + n_gap + n_ramp) * tclk}
.param t_smp_on = {(n_rst + 2 * n_gap + n_ramp) * tclk}
.param t_cal_on = {(n_rst + 2 * n_gap + n_ramp + n_hold) * tclk}
.param t_frame = {(n_rst + 3 * n_gap + n_ramp + n_hold + n_cal) * tclk}
.param t_edge = 200p

* SUPPLIES AND REFERENCES
* VDDA can take one step of vdda_step at t_vdda_step, with a 10 ns edge.
.param vdda_step = 0 t_vdda_step = 1
vdda vdda_source 0 pwl(0 {vdd} {t_vdda_step} {vdd} {t_vdda_step + 10n} {vdd + vdda_step})
rdda vdda_source VDDA 0.5
cdda VDDA 0 1n
vtop_source vtop_supply 0 1.4
rtop vtop_supply VTOP 20
ctop VTOP 0 2n
vtgt_source vtgt_supply 0 0.4
rtgt vtgt_supply VTGT 1k
ctgt VTGT 0 100p
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg

* TIMING READ BY THE CONTROL BLOCKS
* Idle sources whose voltages carry the frame times, so that the times are set once.
vtime_clock time_clock 0 {tclk}
vtime_frame time_frame 0 {t_frame}
vtime_reset_end time_reset_end 0 {t_start + t_reset_end}
vtime_ramp time_ramp 0 {t_start + t_ramp_on}
vtime_hold time_hold 0 {t_start + t_cal_on - tclk}
vtime_cal time_cal 0 {n_cal * tclk}
