ws_sink block bench: bias, V-to-I and sink output against the ramp voltage

* SUPPLIES
* The bias cell has a supply of its own so that i(VDDB) is its current alone.
VDDA VDDA 0 {vdd}
VDDB VDDB 0 {vdd}
VREF VREF 0 {vdd}

* BIAS
IBIAS VREF IBIAS 1u
RBIAS VREF IBIAS 100Meg
xbias VDDB 0 IBIAS VBN VBP VBC ws_bias
xpark VDDA 0 VBP VCTRL VPARK VPARK ws_park

* V-TO-I AND SINK
* PHI_RAMP is high, so that S_SINK joins the sink to RAMP as while the ramp runs.
VC VCS 0 0.6
RC VCS VCTRL 10k
xvi VDDA VCTRL IIN ws_vi
xsink VDDA 0 VBP VBC IIN SINK VCG VCG ws_sink
VPHI PHI_RAMP 0 {vdd}
RPHI PHI_RST 0 1k
RSMP PHI_SMP 0 1k
RCAL PHI_CAL 0 1k
VTOP VTOP 0 1.4
VTGT VTGT 0 0.4
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT VCTRL
+ VPARK ws_switch
CINN OTA_INN 0 200f
COUT OTA_OUT 0 190f

* RAMP NODE
VR RAMPS 0 dc 0.9 ac 1
RR RAMPS RAMP 100
xcout RAMP 0 ws_cout

* LOAD SETTING, READ BY THE CONTROL BLOCK
VLOAD LOAD 0 {load}
RLOAD LOAD 0 1Meg

.control
set num_threads=1

* VCTRL FOR THE RAMP CURRENT OF THE LOAD AT 0.9 V
* I_R = C_TOT x 1 V / T_RAMP, with C_O as simulated, 20 pF x load and 1 pF of wire.
* Both DC sweeps take 10 mV steps: with the booster's loop every point needs gmin stepping,
* and finer steps move the interpolated figures by under 0.5 mV for five times the run time.
ac lin 1 1k 1k
let c_out = abs(imag(i(VR))) / (2 * pi * 1e3)
set c_out = "$&c_out"
dc VC 0 1.4 10m
let isink = -i(VR)
let target = ($c_out + 20e-12 * v(load)[0] + 1e-12) / (4096 * 5.5556e-9)
meas dc vlock find v(vctrl) when isink=target
alter VC dc = $&vlock
op
set i09 = "$&i(VR)"
let i_ua = -i(VR) * 1e6
set i_ua = "$&i_ua"
set vctrl_v = "$&v(vctrl)"
set vpark = "$&v(vpark)"
set vbn = "$&v(vbn)"
set vbp = "$&v(vbp)"
set vbc = "$&v(vbc)"
set vds_main = "$&v(xsink.xout)"
set vcg = "$&v(vcg)"
let ibias_ua = -i(VDDB) * 1e6
set ibias_ua = "$&ibias_ua"
let vdda_ua = -i(VDDA) * 1e6
set vdda_ua = "$&vdda_ua"

* OUTPUT SWEEP
* Swept on to 0.1 V so that the knee is found even when it lies below 0.4 V.
dc VR 1.4 0.1 -10m
let isink = -i(VR)
let floor = -0.99 * $i09
meas dc headroom find v(ramp) when isink=floor cross=1
set headroom = "$&headroom"

* OUTPUT RESISTANCE, SMALL SIGNAL
* The real part of the admittance leaves out C_O, which is 8 GOhm at 1 Hz.
set rout_min = 1e18
set vramp = 1.35
repeat 37
  alter VR dc = $vramp
  ac lin 1 1 1
  let rout = 1 / real(-i(VR) / v(ramp))
  if rout lt $rout_min
    set rout_min = "$&rout"
  end
  let vnext = $vramp - 0.025
  set vramp = "$&vnext"
end
let rout_gohm = $rout_min / 1e9
set rout_gohm = "$&rout_gohm"

echo "sink_rout_gohm = $rout_gohm"
echo "sink_current_ua = $i_ua"
echo "vctrl_lock_v = $vctrl_v"
echo "vpark_v = $vpark"
echo "sink_headroom_v = $headroom"
echo "bias_supply_ua = $ibias_ua"
echo "vdda_current_ua = $vdda_ua"
echo "vbn_v = $vbn"
echo "vbp_v = $vbp"
echo "vbc_v = $vbc"
echo "sink_main_vds_v = $vds_main"
echo "vcg_v = $vcg"
.endc

.end
