* Lock search: a few single ramps at preset VCTRL, then interpolation

.control
set num_threads=1

op
let tclk = v(time_clock)
let t_reset_end = v(time_reset_end)
let t_ramp_on = v(time_ramp)
let t_quarter = t_ramp_on + 1024 * tclk
let t_half = t_ramp_on + 2048 * tclk
let t_hold_end = v(time_hold)
let t_frame = v(time_frame)
set tclk = "$&tclk"
set t_reset_end = "$&t_reset_end"
set t_ramp_on = "$&t_ramp_on"
set t_quarter = "$&t_quarter"
set t_half = "$&t_half"
set t_hold_end = "$&t_hold_end"
set t_frame = "$&t_frame"
let t_search = t_hold_end + tclk
set t_search = "$&t_search"
let t_search_half = t_half + 10 * tclk
set t_search_half = "$&t_search_half"
let guess = v(vdda) - 1.2
set guess0 = "$&guess"

* FIRST GUESS
* The drop over the second quarter of the ramp, times four, stands for the whole drop, so
* that a ramp that crashes into the rail still gives a usable slope. The first two guesses
* stop at mid-ramp, since they read nothing later.
alterparam vic = $guess0
reset
tran 5n $t_search_half 0 100n
meas tran quarter find v(ramp) at=$t_quarter
meas tran half find v(ramp) at=$t_half
meas tran top find v(ramp) at=$t_ramp_on
let target = top - 0.4
let drop0 = 4 * (quarter - half)
let direction = drop0 gt target
let guess1 = $guess0 + 0.05 * (2 * direction - 1)
set target = "$&target"
set drop0 = "$&drop0"
set guess1 = "$&guess1"

* SECOND GUESS
alterparam vic = $guess1
reset
tran 5n $t_search_half 0 100n
meas tran quarter find v(ramp) at=$t_quarter
meas tran half find v(ramp) at=$t_half
let drop1 = 4 * (quarter - half)
let slope = (ln(drop1) - ln($drop0)) / ($guess1 - $guess0)
let guess2 = $guess1 + (ln($target) - ln(drop1)) / slope
let limit = 0.3
if guess2 gt $guess1 + limit
  let guess2 = $guess1 + limit
end
if guess2 lt $guess1 - limit
  let guess2 = $guess1 - limit
end
set slope = "$&slope"
set guess2 = "$&guess2"

* THIRD AND FOURTH GUESSES, FROM THE RAMP END ITSELF
alterparam vic = $guess2
reset
tran 5n $t_search 0 100n
meas tran bottom find v(ramp) at=$t_hold_end
let slope_d = -($slope) * $target
let guess3 = $guess2 + (0.4 - bottom) / slope_d
set bottom2 = "$&bottom"
set slope_d = "$&slope_d"
set guess3 = "$&guess3"

alterparam vic = $guess3
reset
tran 5n $t_search 0 100n
meas tran bottom find v(ramp) at=$t_hold_end
let step = $guess3 - $guess2
let slope_d = $slope_d
* A third guess already at lock leaves too small a step for a new slope: keep the last.
if abs(step) gt 1e-4
  let slope_d = (bottom - $bottom2) / step
end
if slope_d lt 0.5 * $slope_d
  let slope_d = $slope_d
end
let guess4 = $guess3 + (0.4 - bottom) / slope_d
set slope_d = "$&slope_d"
set vic_lock = "$&guess4"
echo "search: VCTRL $guess0 $guess1 $guess2 $guess3 $vic_lock, D $slope_d"
.endc
