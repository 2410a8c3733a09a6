* whiteslope inl: one locked ramp written at fine steps for the best-fit line

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.option reltol = 1e-4
.include $ROOT/benches/search.inc

.control
* ONE RAMP AT LOCK
* Only the ramp phase is written, at 2 ns steps or finer.
let t_stop = $t_hold_end - 10 * $tclk
set t_stop = "$&t_stop"
alterparam vic = $vic_lock
reset
tran 1n $t_stop $t_ramp_on 2.5n
wrdata ramp.txt v(ramp)
let t_end = $t_stop - $tclk
set t_end = "$&t_end"
meas tran bottom find v(ramp) at=$t_end
let bottom_mv = 1000 * (bottom - 0.4)
echo "inl_bottom_error_mv = $&bottom_mv"
.endc

.end
