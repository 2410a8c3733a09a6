* whiteslope model tables: OTA output current, its lag and its input capacitance

* OTA COPY
* Biased by a ws_bias copy, as the window bench does. OUT is held by vmout, whose current is
* what the OTA pushes into C_CAL. The park follower sets OUT's level outside calibration, at
* the VCTRL that the model's tables give for the lock.
.param vd = 0
.param vctrl_park = 0.6
.param out_low = 0 out_high = {vdd}
.param sweep_time = 100u
.param step_time = 1u step_size = 0
vdda VDDA 0 {vdd}
vbias_supply bias_supply 0 {vdd}
imbias bias_supply IBIAS_M 1u
rmbias bias_supply IBIAS_M 100meg
xmbias VDDA 0 IBIAS_M VBN_M VBP_M VBC_M ws_bias
xmota VDDA 0 VBP_M mtgt minn mout ws_ota
vmtgt mtgt 0 0.4
vminn minn 0 dc {0.4 + vd} ac 1
+ pwl(0 {0.4 + vd} {step_time} {0.4 + vd} {step_time + 1n} {0.4 + vd + step_size})
vmout mout 0 dc 0.6 pwl(0 {out_low} {sweep_time} {out_high} {2 * sweep_time} {out_low})
vmctrl mctrl 0 {vctrl_park}
xmpark VDDA 0 VBP_M mctrl mpark mpark ws_park

.control
set num_threads=1

* OPERATING POINT AND INPUT CAPACITANCE
* One AC point at 10 kHz on the INN gate, with OUT held at VPARK.
op
let vpark = v(mpark)
set vpark = "$&vpark"
echo "model_vpark_v = $&vpark"
alter vmout dc = $vpark
ac lin 1 10k 10k
let c_inn = abs(imag(i(vminn))) / (2 * pi * 10e3)
echo "model_c_inn_f = $&c_inn"

* OUTPUT CURRENT AGAINST INPUT DIFFERENCE AND OUTPUT VOLTAGE
* One slow OUT sweep from 0 V to VDDA and back for each input difference of the list
* ota_differences, in its order. DC sweeps of OUT fall back on gmin stepping at nearly every
* point under the HSPICE-compatible mode, so the sweep is a transient, and the mean of its two
* halves takes out the current that OUT's own capacitance displaces.
set appendwrite
set wr_singlescale
set wr_vecnames = false
shell rm -f ota_table.txt ota_step.txt
save i(vmout) v(mout)
foreach difference $ota_differences
  alterparam vd = $difference
  reset
  tran 0.5u 200u 0 0.5u
  let out_level = v(mout)
  let out_current = i(vmout)
  wrdata ota_table.txt out_level out_current
end
echo "model_ota_sweeps = 1"

* LAG OF THE OUTPUT CURRENT
* OUT held at VPARK and the input stepped by 20 mV, as the held ramp end joins the input at
* the start of the hold. The mirror node is slow against the calibration phase.
alterparam vd = 0
alterparam out_low = $vpark
alterparam out_high = $vpark
alterparam step_size = 0.02
reset
tran 5n 9u 0 5n
let step_current = i(vmout)
wrdata ota_step.txt step_current
echo "model_ota_step_start_s = 1e-06"
.endc

.end
