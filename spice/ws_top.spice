* ws_top: ramp generator with its even and odd comparator columns

.subckt ws_top VDDA VSSA VTOP VTGT IBIAS VIN0 VIN1 PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP
+ CMP0 CMP1

xrampgen VDDA VSSA VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP VBN VBP ws_rampgen

* COLUMNS
xcomp0 VDDA VSSA RAMP VIN0 VBN VBP CMP0 ws_comp
xcomp1 VDDA VSSA RAMP VIN1 VBN VBP CMP1 ws_comp

.ends ws_top
