* whiteslope model loop: transistor lock from the searched preset, then the loop bench's step

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
* LOCK FROM THE SEARCHED PRESET
* Four calibration phases from the search's preset, which leaves the ramp end within a
* fraction of a millivolt of its lock: the model is held against this lock and its VCTRL.
set lock_frames = 5
let t_stop = ($lock_frames - 1) * $t_frame + $t_hold_end + $tclk
set t_stop = "$&t_stop"
alterparam vic = $vic_lock
reset
save v(ramp) v(xgen.vctrl)
tran 5n $t_stop 0 100n

let frame = 0
while frame lt $lock_frames
  let t_end = frame * $t_frame + $t_hold_end
  set t_end = "$&t_end"
  meas tran bottom find v(ramp) at=$t_end
  meas tran held_vctrl find v(xgen.vctrl) at=$t_end
  let error_mv = 1000 * (bottom - 0.4)
  echo "lock frame $&frame: ramp end $&error_mv mV, VCTRL $&held_vctrl V"
  let frame = frame + 1
end
let t_before = $t_end - $t_frame
meas tran before find v(ramp) at=$&t_before
let settle_mv = 1000 * (bottom - before)
echo "loop_lock_mv = $&error_mv"
echo "loop_lock_settle_mv = $&settle_mv"
echo "loop_vctrl_v = $&held_vctrl"
echo "loop_preset_v = $vic_lock"
.endc

.include $ROOT/benches/step.inc

.control
echo "loop_step_mv = $step_mv"
echo "loop_phase_ratio = $phase_ratio"
.endc

.end
