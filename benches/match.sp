* whiteslope match: calibrated ramp end on transistors at the nominal load

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
* FRAMES FROM THE SEARCHED LOCK
* The search leaves the ramp end within a fraction of a millivolt of its lock, and eight
* calibration phases take what is left below a microvolt at the smallest loop gain.
set frames = 9
let t_stop = ($frames - 1) * $t_frame + $t_hold_end + $tclk
set t_stop = "$&t_stop"
alterparam vic = $vic_lock
reset
tran 5n $t_stop 0 100n

let frame = 0
while frame lt $frames
  let t_end = frame * $t_frame + $t_hold_end
  set t_end = "$&t_end"
  meas tran bottom find v(ramp) at=$t_end
  let error_mv = 1000 * (bottom - 0.4)
  echo "bottom error, frame $&frame: $&error_mv mV"
  let frame = frame + 1
end
echo "match_transistor_mv = $&error_mv"
.endc

.end
