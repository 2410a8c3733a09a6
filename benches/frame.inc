.param t_start = 0
.include $ROOT/benches/supplies.inc

* PHASES
vphi_rst phi_rst_drive 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {n_rst * tclk} {t_frame})
vphi_ramp phi_ramp_drive 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_ramp_off} {t_frame})
vphi_smp phi_smp_drive 0 pulse(0 {vdd} {t_smp_on} {t_edge} {t_edge} {(n_hold + n_cal + n_gap) * tclk} {t_frame})
vphi_cal phi_cal_drive 0 pulse(0 {vdd} {t_cal_on} {t_edge} {t_edge} {n_cal * tclk} {t_frame})
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp phi_smp_drive PHI_SMP 200
rphi_cal phi_cal_drive PHI_CAL 200

* COLUMNS, CORE AND THE COMPARATOR SHARE OF THE BANK
* The wire share of the bank stays in this file: signoff reads {load} in a deck and the files
* it includes, not deeper.
.include $ROOT/benches/core.inc
cwire RAMP 0 {20p * load - bank_columns * bank_mean}

* START OF THE LOCK SEARCH
.param vic = 0.6
.ic v(xgen.vctrl) = {vic}
