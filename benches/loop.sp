* whiteslope loop: calibration loop response to a step of about +20 mV off lock

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
* STEP OFF LOCK
let start = $vic_lock + 0.020 / $slope_d
set start = "$&start"
set frames = 3
let t_stop = ($frames - 1) * $t_frame + $t_hold_end + $tclk
set t_stop = "$&t_stop"
alterparam vic = $start
reset
tran 5n $t_stop 0 50n

* RAMP ENDS OF THREE FRAMES
let t_end = $t_hold_end
set t_end = "$&t_end"
meas tran bottom0 find v(ramp) at=$t_end
let t_end = $t_frame + $t_hold_end
set t_end = "$&t_end"
meas tran bottom1 find v(ramp) at=$t_end
let t_end = 2 * $t_frame + $t_hold_end
set t_end = "$&t_end"
meas tran bottom2 find v(ramp) at=$t_end
let step_mv = 1000 * (bottom0 - 0.4)
let phase_ratio = (bottom2 - bottom1) / (bottom1 - bottom0)
echo "step_mv = $&step_mv"
echo "phase_ratio = $&phase_ratio"
.endc

.end
