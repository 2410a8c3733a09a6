* whiteslope model tables: one open-loop frame at a preset VCTRL

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25

.control
set num_threads=1
op
let tclk = v(time_clock)
let t_reset_end = v(time_reset_end)
let t_hold_end = v(time_hold)
set tclk = "$&tclk"
set t_reset_end = "$&t_reset_end"
set t_hold_end = "$&t_hold_end"
let t_stop = t_hold_end + tclk
set t_stop = "$&t_stop"
tran 5n $t_stop 0 10n

* TOP, RAMP AND HOLD
* The top is read as S_RST opens, the ramp from then on every 8 clocks over its first 512
* clocks, every 512 clocks after that and at the sink's stop 4100 clocks on, and the held end
* at the close of the hold phase.
let t_top = $t_reset_end
meas tran top find v(ramp) at=$&t_top
meas tran vtop_level find v(vtop) at=$&t_top
echo "frame_top_v = $&top"
echo "frame_vtop_v = $&vtop_level"
let clock = 0
while clock le 4100
  let t_read = $t_reset_end + clock * $tclk
  meas tran level find v(ramp) at=$&t_read
  echo "frame_ramp_$&clock = $&level"
  if clock lt 512
    let clock = clock + 8
  else
    if clock lt 4096
      let clock = clock + 512
    else
      let clock = clock + 4
    end
  end
end
meas tran held find v(ramp) at=$t_hold_end
meas tran vctrl_held find v(xgen.vctrl) at=$t_hold_end
echo "frame_held_v = $&held"
echo "frame_vctrl_v = $&vctrl_held"
.endc

.end
