* whiteslope bank: dark columns' code shift from a dark frame to a half-bright frame

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
* ONE RAMP FOR EACH IMAGE
* Both ramps run at the dark frame's lock. A code is taken as 4096 times the trip time over the
* time that the same ramp needs to reach the 0.4 V target: once the loop has settled on an
* image it makes that time 4096 clocks, whatever the current of this frame.
let t_ramp_off = $t_ramp_on + 4096 * $tclk
let t_stop = t_ramp_off + 10 * $tclk
let t_end_fit = t_ramp_off - 200 * $tclk
set t_ramp_off = "$&t_ramp_off"
set t_stop = "$&t_stop"
set t_end_fit = "$&t_end_fit"
let half = @vdda[dc] / 2
set half = "$&half"
foreach bright 0 0.5
  alterparam vic = $vic_lock
  alterparam bank_bright = $bright
  reset
  tran 1n $t_stop $t_ramp_on 10n
  meas tran trip_even when v(cmp0)=$half fall=1
  meas tran trip_odd when v(cmp1)=$half fall=1
  meas tran end_level find v(ramp) at=$t_ramp_off
  meas tran fit_level find v(ramp) at=$t_end_fit

  * TARGET CROSSING
  * A ramp that stops above the target is extended along its last 200 clocks.
  let slope = (fit_level - end_level) / ($t_ramp_off - $t_end_fit)
  let t_target = $t_ramp_off + (end_level - 0.4) / slope
  if end_level lt 0.4
    meas tran t_cross when v(ramp)=0.4 fall=1
    let t_target = t_cross
  end
  let code_even = 4096 * (trip_even - $t_ramp_on) / (t_target - $t_ramp_on)
  let code_odd = 4096 * (trip_odd - $t_ramp_on) / (t_target - $t_ramp_on)
  let end_error = 1000 * (end_level - 0.4)
  set name = dark
  if $bright gt 0
    set name = half
  end
  set code_even_{$name} = "$&code_even"
  set code_odd_{$name} = "$&code_odd"
  echo "code_even_{$name} = $&code_even"
  echo "code_odd_{$name} = $&code_odd"
  echo "end_error_{$name}_mv = $&end_error"
end

* SHIFT
let shift_even = $code_even_half - $code_even_dark
let shift_odd = $code_odd_half - $code_odd_dark
let shift = shift_even
if abs(shift_odd) gt abs(shift_even)
  let shift = shift_odd
end
echo "shift_even_lsb = $&shift_even"
echo "shift_odd_lsb = $&shift_odd"
echo "dark_shift_lsb = $&shift"
.endc

.end
