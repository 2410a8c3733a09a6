* ws_top: ramp generator with its even and odd comparator columns

.subckt ws_top VDDA VSSA VTOP VTGT IBIAS VIN0 VIN1 PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP
+ CMP0 CMP1

xrampgen VDDA VSSA VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP VBN VBP ws_rampgen

* COLUMNS
xcomp0 VDDA VSSA RAMP VIN0 VBN VBP CMP0 ws_comp
xcomp1 VDDA VSSA RAMP VIN1 VBN VBP CMP1 ws_comp

* ESTIMATED WIRE LOADS
cw_vin0 VIN0 VSSA 50f
cw_vin1 VIN1 VSSA 50f
cw_cmp0 CMP0 VSSA 10f
cw_cmp1 CMP1 VSSA 10f

.ends ws_top
