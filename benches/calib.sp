* whiteslope calib: ramp end after calibration at one load

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
* LOCK FROM 1.2 MV OFF THE SEARCHED VCTRL
* The loop, not the open-loop search, must bring the ramp end in: four calibration phases
* take a 1.2 mV start error below 0.3 mV at the smallest loop gain (0.32), and a loop of the
* wrong sign runs away past 8 mV where its gain is highest (16 mV at ff_cold, K of 0.91).
set frames = 5
let t_stop = ($frames - 1) * $t_frame + $t_hold_end + $tclk
set t_stop = "$&t_stop"
let start = $vic_lock + 0.0012 / $slope_d
set start = "$&start"
alterparam vic = $start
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

* TOP ERROR
* The sink current runs through S_RST, so RAMP settles a few mV below VTOP.
let t_top = ($frames - 1) * $t_frame + $t_reset_end - $tclk
set t_top = "$&t_top"
meas tran top find v(ramp) at=$t_top
meas tran vtop_level find v(vtop) at=$t_top
let top_error_mv = 1000 * (top - vtop_level)

meas tran vctrl_end find v(xgen.vctrl) at=$t_end
echo "bottom_error_mv = $&error_mv"
echo "top_error_mv = $&top_error_mv"
echo "vctrl_lock_v = $&vctrl_end"
echo "slope_d = $slope_d"
.endc

.end
