* whiteslope acquire: the core from a discharged C_CAL through the acquisition phases of the logic

.include $ROOT/spice/ws_rampgen.spice
.param t_start = 0
.include $ROOT/benches/supplies.inc
.include acquire_phases.inc

* PHASES FROM THE LOGIC'S OWN EDGES
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp phi_smp_drive PHI_SMP 200
rphi_cal phi_cal_drive PHI_CAL 200

* COLUMNS, CORE AND THE BANK LOAD
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/core.inc
cwire RAMP 0 {20p * load - bank_columns * bank_mean}

* DISCHARGED C_CAL
* With no charge on C_CAL, VCTRL sits at VDDA and the V-to-I branch is off.
.ic v(xgen.vctrl) = {vdd}
.tran 10n {t_stop} 0 50n
.save v(ramp) v(xgen.vctrl) i(vsense0) i(vsense1)

.control
set num_threads=1
run
.endc

.end
