.param t_start = 0
.include $ROOT/benches/supplies.inc

* PHASES
vphi_rst phi_rst_drive 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {n_rst * tclk} {t_frame})
vphi_ramp phi_ramp_drive 0 pulse(0 {vdd} {t_ramp_on} {t_edge} {t_edge} {n_ramp * tclk} {t_frame})
vphi_smp phi_smp_drive 0 pulse(0 {vdd} {t_smp_on} {t_edge} {t_edge} {(n_hold + n_cal + n_gap) * tclk} {t_frame})
vphi_cal phi_cal_drive 0 pulse(0 {vdd} {t_cal_on} {t_edge} {t_edge} {n_cal * tclk} {t_frame})
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp phi_smp_drive PHI_SMP 200
rphi_cal phi_cal_drive PHI_CAL 200

* COLUMN INPUTS
vin0_source vin0_drive 0 {vin0}
vin1_source vin1_drive 0 {vin1}
rin0 vin0_drive VIN0 10k
rin1 vin1_drive VIN1 10k

* RAMP GENERATOR, TWO COLUMNS AND THE BANK LOAD
xgen VDDA 0 VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP VBN VBP ws_rampgen
xcomp0 VDDA 0 RAMP_COL0 VIN0 VBN VBP CMP0 ws_comp
xcomp1 VDDA 0 RAMP_COL1 VIN1 VBN VBP CMP1 ws_comp
* The bank's C(V) sweep reads the columns' INP currents here.
vsense0 RAMP RAMP_COL0 0
vsense1 RAMP RAMP_COL1 0
ccmp0 CMP0 0 5f
ccmp1 CMP1 0 5f
.include $ROOT/benches/bank.inc
cwire RAMP 0 {20p * load - bank_columns * bank_mean}

* START OF THE LOCK SEARCH
.param vic = 0.6
.ic v(xgen.vctrl) = {vic}
