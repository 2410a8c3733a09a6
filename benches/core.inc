* COLUMN INPUTS
vin0_source vin0_drive 0 {vin0}
vin1_source vin1_drive 0 {vin1}
rin0 vin0_drive VIN0 10k
rin1 vin1_drive VIN1 10k

* RAMP GENERATOR, TWO COLUMNS AND THE BANK LOAD
xgen VDDA 0 VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL 0 RAMP VBN VBP VDDA_CMP
+ ws_rampgen
xcomp0 VDDA_CMP 0 RAMP_COL0 VIN0 VBN VBP CMP0 ws_comp
xcomp1 VDDA_CMP 0 RAMP_COL1 VIN1 VBN VBP CMP1 ws_comp
* The bank's C(V) sweep reads the columns' INP currents here.
vsense0 RAMP RAMP_COL0 0
vsense1 RAMP RAMP_COL1 0
ccmp0 CMP0 0 5f
ccmp1 CMP1 0 5f
.include $ROOT/benches/bank.inc
