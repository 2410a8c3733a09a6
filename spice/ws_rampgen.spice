* ws_rampgen: calibrated ramp generator core

.subckt ws_rampgen VDDA VSSA VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL PHI_IDLE RAMP
+ VBN VBP VDDA_CMP

* BIAS
xbias VDDA VSSA IBIAS VBN VBP VBC ws_bias

* IDLE
* In idle the OTA's tail gate goes to VDDA and the columns' supply VDDA_CMP is cut. The
* bias, the park follower, ws_vi and the sink stay on, so that nothing on IIN or VBC has to
* recharge before the first ramp.
xidle VDDA VSSA PHI_IDLE VBP VBP_OTA VDDA_CMP ws_idle

* PARK
* OTA_OUT is parked on a follower of VCTRL, so that S_CAL closes with almost no charge to share.
xpark VDDA VSSA VBP VCTRL VPARK VPARK ws_park

* PHASE SWITCHES
xswitch VDDA VSSA PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT VCTRL
+ VPARK ws_switch

* CALIBRATION LOOP
* INP is the target and INN the held ramp, so the OTA sinks while the ramp ends high.
xota VDDA VSSA VBP_OTA VTGT OTA_INN OTA_OUT ws_ota
xccal VCTRL VDDA ws_ccal
xvi VDDA VCTRL IIN ws_vi
* The sink's booster drives its output cascode through VCG, joined to FB here.
xsink VDDA VSSA VBP VBC IIN SINK VCG VCG ws_sink

* OUTPUT CAPACITOR
xcout RAMP VSSA ws_cout

.ends ws_rampgen
