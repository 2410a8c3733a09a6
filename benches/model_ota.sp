* whiteslope model tables: OTA output current and input capacitance

* OTA COPY
* Biased by a ws_bias copy, as the window bench does. OUT is held by vmout, whose current is
* what the OTA pushes into C_CAL. The park follower sets OUT's level outside calibration, at
* the VCTRL that the model's tables give for the lock.
.param vd = 0
.param vctrl_park = 0.6
vdda VDDA 0 {vdd}
vbias_supply bias_supply 0 {vdd}
imbias bias_supply IBIAS_M 1u
rmbias bias_supply IBIAS_M 100meg
xmbias VDDA 0 IBIAS_M VBN_M VBP_M VBC_M ws_bias
xmota VDDA 0 VBP_M mtgt minn mout ws_ota
vmtgt mtgt 0 0.4
vminn minn 0 dc {0.4 + vd} ac 1
vmout mout 0 0.6
vmctrl mctrl 0 {vctrl_park}
xmpark VDDA 0 VBP_M mctrl mpark mpark ws_park

.control
set num_threads=1

* OPERATING POINT AND INPUT CAPACITANCE
* One AC point at 10 kHz on the INN gate, with OUT held at VPARK.
op
let vpark = v(mpark)
let sweep_end = v(vdda)
set vpark = "$&vpark"
set sweep_end = "$&sweep_end"
echo "model_vpark_v = $&vpark"
alter vmout dc = $vpark
ac lin 1 10k 10k
let c_inn = abs(imag(i(vminn))) / (2 * pi * 10e3)
echo "model_c_inn_f = $&c_inn"

* OUTPUT CURRENT AGAINST INPUT DIFFERENCE AND OUTPUT VOLTAGE
* One DC sweep of OUT for each input difference of the list ota_differences, in its order.
set appendwrite
set wr_singlescale
set wr_vecnames = false
shell rm -f ota_table.txt
foreach difference $ota_differences
  alterparam vd = $difference
  reset
  dc vmout 0 $sweep_end 0.02
  wrdata ota_table.txt i(vmout)
end
echo "model_ota_sweeps = 1"
.endc

.end
