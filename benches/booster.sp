* whiteslope booster: loop gain of the sink's regulated cascode and its start from VCG at VSSA

* SUPPLIES AND BIAS
VDDA VDDA 0 {vdd}
VREF VREF 0 {vdd}
IBIAS VREF IBIAS 1u
RBIAS VREF IBIAS 100Meg
xbias VDDA 0 IBIAS VBN VBP VBC ws_bias

* SINK
* The input current stands for ws_vi, whose output resistance is above 100 MOhm. The loop is
* closed from VCG to FB through vprobe, which with iprobe carries the two injections.
.param iramp = 4.4u
IIN VREF IIN {4 * iramp}
RIN VREF IIN 100Meg
xsink VDDA 0 VBP VBC IIN SINK VCG FB ws_sink
vprobe VCG FB dc 0 ac 0
iprobe 0 VCG dc 0 ac 0

* S_SINK CLOSED, RAMP HELD
VPHI PHI_RAMP 0 {vdd}
RPHI PHI_RST 0 1k
RSMP PHI_SMP 0 1k
RCAL PHI_CAL 0 1k
VTOP VTOP 0 1.4
VTGT VTGT 0 0.4
VCTRL VCTRL 0 0.6
VPARK VPARK 0 0.6
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT VCTRL
+ VPARK ws_switch
CINN OTA_INN 0 200f
COUT OTA_OUT 0 190f
VR RAMPS 0 0.9
RR RAMPS RAMP 100
.ic v(VCG) = 0 v(FB) = 0

.control
set num_threads=1

* LOOP GAIN
* Tian's two injections, at the smallest and largest ramp currents of every mode and at both
* ends of the INL window, where the cascode has the least and the most V_DS.
set worst_margin = 180
set least_gain = 1000
foreach current 1u 5.2u
  alterparam iramp = $current
  reset
  foreach level 0.45 1.35
    alter VR dc = $level
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 10 1g
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 10 1g
    set current_run = $curplot
    let v1 = {$voltage_run}.v(VCG)
    let i1 = {$voltage_run}.i(vprobe)
    let v2 = {$current_run}.v(VCG)
    let i2 = {$current_run}.i(vprobe)
    let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db = 0 fall = 1
    meas ac phase_at_unity find loop_phase when loop_db = 0 fall = 1
    meas ac gain_low find loop_db at = 10
    let margin = 180 + phase_at_unity
    let unity_mhz = unity / 1e6
    echo "I_R $current, RAMP $level V: loop gain $&gain_low dB, unity $&unity_mhz MHz, margin $&margin deg"
    if margin lt $worst_margin
      set worst_margin = "$&margin"
    end
    if gain_low lt $least_gain
      set least_gain = "$&gain_low"
    end
  end
end
alter iprobe acmag = 0
echo "booster_phase_margin_deg = $worst_margin"
echo "booster_loop_gain_db = $least_gain"

* START FROM VCG AT VSSA
* VCG is at VSSA only after power-on. The sink current must stay within 1% of its final value
* from the time read on.
alter VR dc = 0.9
set slowest = 0
foreach current 1u 5.2u
  alterparam iramp = $current
  reset
  tran 2n 8u
  let isink = -i(VR)
  let final = isink[length(isink) - 1]
  let away = abs(isink - final) - 0.01 * final
  meas tran settled when away = 0 fall = last
  let clocks = settled / 5.5556n
  echo "I_R $current: sink current within 1% after $&clocks clocks"
  if clocks gt $slowest
    set slowest = "$&clocks"
  end
end
echo "booster_start_clocks = $slowest"
.endc

.end
