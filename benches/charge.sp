* whiteslope charge: charge moved onto C_CAL by one calibration phase with the ramp held at the target

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/supplies.inc
.param t_start = 0

* PHASES: ONE HOLD AND CALIBRATION
vphi_rst phi_rst_drive 0 0
vphi_ramp phi_ramp_drive 0 0
vphi_smp phi_smp_drive 0 pulse(0 {vdd} {100 * tclk} {t_edge} {t_edge} {(n_hold + n_cal + n_gap) * tclk} 1)
vphi_cal phi_cal_drive 0 pulse(0 {vdd} {(100 + n_hold) * tclk} {t_edge} {t_edge} {n_cal * tclk} 1)
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp phi_smp_drive PHI_SMP 200
rphi_cal phi_cal_drive PHI_CAL 200

* RAMP HELD AT THE TARGET
vramp ramp_drive 0 0.4
rramp ramp_drive RAMP 10
xgen VDDA 0 VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL 0 RAMP VBN VBP VDDA_CMP
+ ws_rampgen

* CALIBRATION CAPACITOR ALONE
xcal ncal VDDA ws_ccal
vcal ncal 0 dc 0.6 ac 1

* SAMPLING TIMES AROUND S_CAL CLOSING AND OPENING
.param t_close = {(100 + n_hold) * tclk}
.param t_open = {(100 + n_hold + n_cal) * tclk}
vtime_close time_close 0 {t_close}
vtime_open time_open 0 {t_open}

.param vpreset = 0.6
.ic v(xgen.vctrl) = {vpreset}

.control
set num_threads=1
ac lin 1 10k 10k
let c_cal = abs(imag(i(vcal))) / (2 * pi * 10e3)
set c_cal = "$&c_cal"
op
let tclk = v(time_clock)
let t_close = v(time_close)
let t_open = v(time_open)
let t_stop = t_open + 20 * tclk
set tclk = "$&tclk"
set t_close = "$&t_close"
set t_open = "$&t_open"
set t_stop = "$&t_stop"

* STEPS AT CLOSING AND OPENING
* VCTRL is read one clock before and six clocks after each edge. The OTA's own current over
* those seven clocks, taken from the slope of VCTRL inside the phase, is not switch charge
* and is taken out.
set worst = 0
foreach preset 0.3 0.6 0.9
  alterparam vpreset = $preset
  reset
  tran 100p $t_stop 0 1n
  let t_a = $t_close - $tclk
  let t_b = $t_close + 6 * $tclk
  let t_c = $t_open - $tclk
  let t_d = $t_open + 6 * $tclk
  set t_a = "$&t_a"
  set t_b = "$&t_b"
  set t_c = "$&t_c"
  set t_d = "$&t_d"
  meas tran level_a find v(xgen.vctrl) at=$t_a
  meas tran level_b find v(xgen.vctrl) at=$t_b
  meas tran level_c find v(xgen.vctrl) at=$t_c
  meas tran level_d find v(xgen.vctrl) at=$t_d
  let slope = (level_c - level_b) / (t_c - t_b)
  let step_close = level_b - level_a - slope * (t_b - t_a)
  let step_open = level_d - level_c - slope * $tclk
  let charge = 1e15 * $c_cal * (step_close + step_open)
  let ota_charge = 1e15 * $c_cal * (level_c - level_b)
  let magnitude = abs(charge)
  echo "VCTRL $preset V: switch charge $&charge fC, OTA current over the phase $&ota_charge fC"
  if magnitude gt $worst
    set worst = "$&magnitude"
  end
end
echo "charge_fc = $worst"
.endc

.end
