* ws_top: ramp generator with its even and odd comparator columns

.subckt ws_top VDDA VSSA VTOP VTGT IBIAS VIN0 VIN1 PHI_RST PHI_RAMP PHI_SMP PHI_CAL PHI_IDLE
+ RAMP CMP0 CMP1

xrampgen VDDA VSSA VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL PHI_IDLE RAMP VBN VBP
+ VDDA_CMP ws_rampgen

* COLUMNS
* The columns run from the header of ws_idle, which is open in idle; their outputs then sit
* low and ws_ctrl ignores them until the next ramp.
xcomp0 VDDA_CMP VSSA RAMP VIN0 VBN VBP CMP0 ws_comp
xcomp1 VDDA_CMP VSSA RAMP VIN1 VBN VBP CMP1 ws_comp

.ends ws_top
