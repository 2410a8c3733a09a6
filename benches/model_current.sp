* whiteslope model tables: ramp current against VCTRL and RAMP, and the VCTRL node capacitance

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg
vvtop VTOP 0 1.4
vvtgt VTGT 0 0.4

* RAMP PHASE
* The sink is on and the other switches are open, as during the ramp.
vphi_rst PHI_RST 0 0
vphi_ramp PHI_RAMP 0 {vdd}
vphi_smp PHI_SMP 0 0
vphi_cal PHI_CAL 0 0

* CURRENT PATH OF THE CORE
* The blocks that carry I_R and load VCTRL, wired as in ws_rampgen, with VCTRL and RAMP
* forced.
xbias VDDA 0 IBIAS VBN VBP VBC ws_bias
xpark VDDA 0 VBP VCTRL VPARK VPARK ws_park
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT VCTRL
+ VPARK ws_switch
xccal VCTRL VDDA ws_ccal
xvi VDDA VCTRL IIN ws_vi
xsink VDDA 0 VBP VBC IIN SINK VCG VCG ws_sink
vforce VCTRL 0 dc 0.6 ac 1 pwl(0 0 {sweep_time} {vdd} {2 * sweep_time} 0)
.param sweep_time = 0.5m
vprobe RAMP 0 dc 0.9

.control
set num_threads=1
set appendwrite
set wr_singlescale
set wr_vecnames = false
shell rm -f current_table.txt vctrl_cap_table.txt
op

* RAMP CURRENT
* One slow VCTRL sweep from 0 V to VDDA and back for each RAMP level of the list ramp_levels, in
* its order. DC sweeps of this block fall back on gmin stepping at nearly every point under the
* HSPICE-compatible mode that the runs use, so the sweep is a transient. The V-to-I gate
* capacitance adds a displacement current of opposite sign on the way up and down, which the
* mean of the two takes out.
save i(vprobe) v(vctrl)
foreach level $ramp_levels
  alter vprobe dc = $level
  tran 1u 1m 0 1u
  let sink_current = -i(vprobe)
  let vctrl_level = v(vctrl)
  wrdata current_table.txt vctrl_level sink_current
end

* VCTRL NODE CAPACITANCE
* C_CAL with the V-to-I gate, the park follower's input and the open S_CAL on VCTRL, one AC
* point at 10 kHz a level.
save all
alter vprobe dc = 0.9
foreach level $vctrl_levels
  alter vforce dc = $level
  ac lin 1 10k 10k
  let c_vctrl = abs(imag(i(vforce))) / (2 * pi * 10e3)
  set c_text = "$&c_vctrl"
  echo "$level $c_text" >> vctrl_cap_table.txt
end

* IDLE LEAKAGE
* The switches as in idle: S_RST closed, the sink dumped, S_CAL open with OTA_OUT parked.
* The current that VFORCE takes from VCTRL at each level is what C_CAL would integrate.
shell rm -f vctrl_leak_table.txt
op
let vdd_level = v(vdda)
alter vphi_rst dc = $&vdd_level
alter vphi_ramp dc = 0
foreach level $vctrl_levels
  alter vforce dc = $level
  op
  let leak = i(vforce)
  set leak_text = "$&leak"
  echo "$level $leak_text" >> vctrl_leak_table.txt
end
echo "model_current_sweeps = 1"
.endc

.end
