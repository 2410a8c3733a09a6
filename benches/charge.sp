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
xgen VDDA 0 VTOP VTGT IBIAS PHI_RST PHI_RAMP PHI_SMP PHI_CAL RAMP VBN VBP ws_rampgen

* CALIBRATION CAPACITOR ALONE
xcal ncal VDDA ws_ccal
vcal ncal 0 dc 0.6 ac 1

* SAMPLING TIMES
vtime_before time_before 0 {95 * tclk}
vtime_after time_after 0 {(100 + n_hold + n_cal + n_gap + 40) * tclk}

.param vpreset = 0.6
.ic v(xgen.vctrl) = {vpreset}

.control
set num_threads=1
ac lin 1 10k 10k
let c_cal = abs(imag(i(vcal))) / (2 * pi * 10e3)
set c_cal = "$&c_cal"
op
let t_before = v(time_before)
let t_after = v(time_after)
let t_stop = t_after + 20 * v(time_clock)
set t_before = "$&t_before"
set t_after = "$&t_after"
set t_stop = "$&t_stop"

set worst = 0
foreach preset 0.3 0.6 0.9
  alterparam vpreset = $preset
  reset
  tran 100p $t_stop 0 1n
  meas tran before find v(xgen.vctrl) at=$t_before
  meas tran after find v(xgen.vctrl) at=$t_after
  let charge = 1e15 * $c_cal * (after - before)
  let magnitude = abs(charge)
  echo "charge at VCTRL $preset V: $&charge fC"
  if magnitude gt $worst
    set worst = "$&magnitude"
  end
end
echo "charge_fc = $worst"
.endc

.end
