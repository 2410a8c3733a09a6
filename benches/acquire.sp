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

* COLUMN INPUTS
vin0_source vin0_drive 0 1.3
vin1_source vin1_drive 0 1.25
rin0 vin0_drive VIN0 10k
rin1 vin1_drive VIN1 10k

* RAMP GENERATOR, TWO COLUMNS AND THE BANK LOAD
xgen VDDA 0 VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP VBN VBP ws_rampgen
xcomp0 VDDA 0 RAMP VIN0 VBN VBP CMP0 ws_comp
xcomp1 VDDA 0 RAMP VIN1 VBN VBP CMP1 ws_comp
ccmp0 CMP0 0 5f
ccmp1 CMP1 0 5f
cload RAMP 0 {20p * load}

* DISCHARGED C_CAL
* With no charge on C_CAL, VCTRL sits at VDDA and the V-to-I branch is off.
.ic v(xgen.vctrl) = {vdd}
.tran 10n {t_stop} 0 50n
.save v(ramp) v(xgen.vctrl)

.control
set num_threads=1
run
.endc

.end
