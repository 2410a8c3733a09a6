* whiteslope supply: ramp end against a 10 mV VDDA step after calibration

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
* REFERENCE
* The last search run, at VCTRL = guess3 with VDDA flat, ended at bottom.
set reference = "$&bottom"

* STEPS IN THE RESET PHASE
* VCTRL is held on C_CAL from the start, as it is once S_CAL has opened, and VDDA steps
* 0.7 us before the ramp starts.
let t_step = $t_ramp_on - 0.7u
alterparam t_vdda_step = $&t_step
alterparam vic = $guess3
set worst = 0
foreach step 0.01 -0.01
  alterparam vdda_step = $step
  reset
  tran 5n $t_search 0 100n
  meas tran bottom find v(ramp) at=$t_hold_end
  let shift_mv = 1000 * (bottom - $reference)
  echo "VDDA step $step V: ramp end moves $&shift_mv mV"
  if abs(shift_mv) gt abs($worst)
    set worst = "$&shift_mv"
  end
end
echo "supply_shift_mv = $worst"
.endc

.end
