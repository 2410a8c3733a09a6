* Step of about +20 mV off lock and the ramp ends of the next three frames

.control
let start = $vic_lock + 0.020 / $slope_d
set start = "$&start"
let t_stop = 2 * $t_frame + $t_hold_end + $tclk
set t_stop = "$&t_stop"
alterparam vic = $start
reset
tran 5n $t_stop 0 50n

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
set step_mv = "$&step_mv"
set phase_ratio = "$&phase_ratio"
.endc
