* whiteslope park: the VCTRL follower on its own load, offset, loop gain and settling

.param t_start = 0
.include $ROOT/benches/supplies.inc

* BIAS
xbias VDDA 0 IBIAS VBN VBP VBC ws_bias

* FOLLOWER
* The loop is closed through vprobe, from VPARK to FB, which with iprobe carries the two
* injections of the loop-gain runs.
vctrl_source vctrl_supply 0 0.6
rctrl vctrl_supply VCTRL 10k
xccal VCTRL VDDA ws_ccal
xpark VDDA 0 VBP VCTRL VPARK FB ws_park
vprobe VPARK FB dc 0 ac 0
iprobe 0 VPARK dc 0 ac 0

* NEXT STAGE
* S_PARK and S_CAL with the OTA output between them. S_CAL leads to a source of its own
* (VCAL), so that the settling run can bring OTA_OUT back 0.3 V away from VCTRL.
* PHI_CAL is a static level in the offset and loop-gain runs and one pulse of 100 clocks in
* the settling run.
vphi_cal_level phi_cal_level 0 0
vphi_cal phi_cal_drive phi_cal_level pulse(0 {vdd} {10 * tclk} {t_edge} {t_edge} {100 * tclk} 1)
.param t_fall = {10 * tclk + t_edge + 100 * tclk}
vtime_fall time_fall 0 {t_fall}
rphi_cal phi_cal_drive PHI_CAL 200
rphi_rst PHI_RST 0 200
rphi_ramp PHI_RAMP 0 200
rphi_smp PHI_SMP 0 200
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT
+ VCAL VPARK ws_switch
xota VDDA 0 VBP VTGT OTA_INN OTA_OUT ws_ota
vcal_source vcal_supply 0 0.6
rcal vcal_supply VCAL 1k
vramp ramp_drive 0 0.4
rramp ramp_drive RAMP 10
csink SINK 0 300f

.control
set num_threads=1
op
let supply = v(VDDA)
set supply = "$&supply"

* OFFSET
* S_PARK closed, so the OTA output and its current are on the park node. The presets of the
* charge bench and 1.0 V, above the highest lock.
set worst_offset = 0
foreach level 0.3 0.6 0.9 1.0
  alter vctrl_source dc = $level
  alter vcal_source dc = $level
  op
  let offset = 1000 * (v(VPARK) - v(VCTRL))
  let magnitude = abs(offset)
  echo "VCTRL $level V: VPARK - VCTRL $&offset mV"
  if magnitude gt $worst_offset
    set worst_offset = "$&magnitude"
  end
end
echo "park_offset_mv = $worst_offset"

* LOOP GAIN
* Tian's two injections at the probe, with S_PARK closed (OTA output on the park node) and
* open (the park node alone).
set worst_margin = 180
set lowest_unity = 1e12
foreach cal 0 1
  let phi = $cal * $supply
  alter vphi_cal_level dc = $&phi
  foreach level 0.3 0.6 0.9
    alter vctrl_source dc = $level
    alter vcal_source dc = $level
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 1k 1g
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 1k 1g
    set current_run = $curplot
    let v1 = {$voltage_run}.v(VPARK)
    let i1 = {$voltage_run}.i(vprobe)
    let v2 = {$current_run}.v(VPARK)
    let i2 = {$current_run}.i(vprobe)
    let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db = 0 fall = 1
    meas ac phase_at_unity find loop_phase when loop_db = 0 fall = 1
    meas ac gain_low find loop_db at = 1k
    let margin = 180 + phase_at_unity
    let unity_mhz = unity / 1e6
    echo "S_CAL $cal, VCTRL $level V: loop gain $&gain_low dB, unity $&unity_mhz MHz, margin $&margin deg"
    if margin lt $worst_margin
      set worst_margin = "$&margin"
    end
    if unity_mhz lt $lowest_unity
      set lowest_unity = "$&unity_mhz"
    end
  end
end
echo "park_phase_margin_deg = $worst_margin"
echo "park_unity_mhz = $lowest_unity"

* SETTLING AFTER S_PARK CLOSES
* S_CAL holds OTA_OUT at 0.9 V for 100 clocks while VCTRL is 0.6 V. The park node must then
* come within 1 mV of its final value well before the next S_CAL closing, 4372 clocks on.
alter vphi_cal_level dc = 0
alter vctrl_source dc = 0.6
alter vcal_source dc = 0.9
op
let t_fall = v(time_fall)
let t_stop = t_fall + 4372 * v(time_clock)
set t_fall = "$&t_fall"
set t_stop = "$&t_stop"
tran 1n $t_stop
let final = v(VPARK)[length(v(VPARK)) - 1]
let away = abs(v(VPARK) - final) - 1m
meas tran settled when away = 0 fall = last
let settle_ns = 1e9 * (settled - $t_fall)
let step_mv = 1000 * (vecmax(v(VPARK)) - final)
let final_offset = 1000 * (final - 0.6)
echo "park node step $&step_mv mV, final VPARK - VCTRL $&final_offset mV"
echo "park_settle_ns = $&settle_ns"
.endc

.end
