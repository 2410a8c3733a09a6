* whiteslope loop: calibration loop response to a step of about +20 mV off lock

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.include $ROOT/benches/step.inc

.control
echo "step_mv = $step_mv"
echo "phase_ratio = $phase_ratio"
.endc

.end
