* ws_rampgen: calibrated ramp generator core

.subckt ws_rampgen VDDA VSSA VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP VBN VBP

* BIAS
xbias VDDA VSSA IBIAS VBN VBP VBC ws_bias

* PARK
* OTA_OUT is parked on a follower of VCTRL, so that S_CAL closes with almost no charge to share.
xpark VDDA VSSA VBP VCTRL VPARK VPARK ws_park

* PHASE SWITCHES
xswitch VDDA VSSA PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN VBC VCG OTA_OUT
+ VCTRL VPARK ws_switch

* CALIBRATION LOOP
* INP is the target and INN the held ramp, so the OTA sinks while the ramp ends high.
xota VDDA VSSA VBP VTGT OTA_INN OTA_OUT ws_ota
xccal VCTRL VDDA ws_ccal
xvi VDDA VCTRL IIN ws_vi
xsink VSSA IIN RAMP VBC VCG ws_sink

* OUTPUT CAPACITOR
xcout RAMP VSSA ws_cout

* ESTIMATED WIRE LOADS
* A net keeps its estimate until every block on it is drawn and extracted.
cw_ramp RAMP VSSA 1p
cw_vtop VTOP VSSA 100f
cw_vpark VPARK VSSA 40f
cw_vctrl VCTRL VSSA 50f
cw_vbc VBC VSSA 60f
cw_vbn VBN VSSA 150f
cw_vbp VBP VSSA 150f

.ends ws_rampgen
