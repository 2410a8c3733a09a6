* whiteslope window: the OTA's 52 dB output range against the locked VCTRL

* OTA COPY WITH ITS OUTPUT SWEPT
* The copy is biased by a ws_bias copy and balanced at the target, as in calibration.
.param inn_offset = 0
vdda VDDA 0 {vdd}
vbias_supply bias_supply 0 {vdd}
iwbias bias_supply IBIAS_W 1u
rwbias bias_supply IBIAS_W 100meg
xwbias VDDA 0 IBIAS_W VBN_W VBP_W VBC_W ws_bias
xwota VDDA 0 VBP_W wtgt winn wout ws_ota
vwtgt wtgt 0 0.4
vwinn winn 0 {0.4 + inn_offset}
vwout wout 0 0.6

.control
set num_threads=1

* OUTPUT CURRENT AT TWO INPUT OFFSETS
op
let sweep_end = v(vdda) - 0.02
set sweep_end = "$&sweep_end"
alterparam inn_offset = -0.25m
reset
dc vwout 0.02 $sweep_end 0.005
let current_low = i(vwout)
set low_plot = $curplot
alterparam inn_offset = 0.25m
reset
dc vwout 0.02 $sweep_end 0.005
let gm = abs(i(vwout) - {$low_plot}.current_low) / 0.5m
let output_conductance = abs(deriv({$low_plot}.current_low))
let gain_db = db(gm / output_conductance)
meas dc range_low when gain_db=52 rise=1
meas dc range_high when gain_db=52 fall=last
let margin_low = $vctrl_lock - range_low
let margin_high = range_high - $vctrl_lock
let margin = margin_low
if margin_high lt margin_low
  let margin = margin_high
end
echo "ota_range_low_v = $&range_low"
echo "ota_range_high_v = $&range_high"
echo "vctrl_margin_v = $&margin"
.endc

.end
