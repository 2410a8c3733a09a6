* whiteslope idle: ramp ends after 10 ms of idle with the phases held, from the lock

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/spice/ws_top.spice
.param t_start = 0
.include $ROOT/benches/supplies.inc
.param load = 1.0

* IDLE TIMING
* Three frames from the lock, so that the loop settles what the search leaves, then idle as
* ws_ctrl holds it (S_RST closed, the sink dumped, S_SMP and S_CAL open, PHI_IDLE high), the
* 256-clock wake, and four frames. Frame k before idle starts at g_k, after idle at f_k.
.param t_idle = 10m n_wake = 256
.param g1 = {t_frame} g2 = {2 * t_frame} t_idle_on = {3 * t_frame}
.param t_idle_off = {t_idle_on + t_idle}
.param f1 = {t_idle_off + n_wake * tclk}
.param f2 = {f1 + t_frame} f3 = {f1 + 2 * t_frame} f4 = {f1 + 3 * t_frame}
.param w_rst = {n_rst * tclk} w_smp = {(n_hold + n_cal + n_gap) * tclk} w_cal = {n_cal * tclk}
.param te = {t_edge}

* PHASES
vphi_rst phi_rst_drive 0 pwl(0 0 {te} {vdd} {te + w_rst} {vdd} {2 * te + w_rst} 0
+ {g1} 0 {g1 + te} {vdd} {g1 + te + w_rst} {vdd} {g1 + 2 * te + w_rst} 0
+ {g2} 0 {g2 + te} {vdd} {g2 + te + w_rst} {vdd} {g2 + 2 * te + w_rst} 0
+ {t_idle_on} 0 {t_idle_on + te} {vdd} {f1 + te + w_rst} {vdd} {f1 + 2 * te + w_rst} 0
+ {f2} 0 {f2 + te} {vdd} {f2 + te + w_rst} {vdd} {f2 + 2 * te + w_rst} 0
+ {f3} 0 {f3 + te} {vdd} {f3 + te + w_rst} {vdd} {f3 + 2 * te + w_rst} 0
+ {f4} 0 {f4 + te} {vdd} {f4 + te + w_rst} {vdd} {f4 + 2 * te + w_rst} 0)
vphi_ramp phi_ramp_drive 0 pwl(0 0 {te} {vdd} {te + t_ramp_off} {vdd} {2 * te + t_ramp_off} 0
+ {g1} 0 {g1 + te} {vdd} {g1 + te + t_ramp_off} {vdd} {g1 + 2 * te + t_ramp_off} 0
+ {g2} 0 {g2 + te} {vdd} {g2 + te + t_ramp_off} {vdd} {g2 + 2 * te + t_ramp_off} 0
+ {f1} 0 {f1 + te} {vdd} {f1 + te + t_ramp_off} {vdd} {f1 + 2 * te + t_ramp_off} 0
+ {f2} 0 {f2 + te} {vdd} {f2 + te + t_ramp_off} {vdd} {f2 + 2 * te + t_ramp_off} 0
+ {f3} 0 {f3 + te} {vdd} {f3 + te + t_ramp_off} {vdd} {f3 + 2 * te + t_ramp_off} 0
+ {f4} 0 {f4 + te} {vdd} {f4 + te + t_ramp_off} {vdd} {f4 + 2 * te + t_ramp_off} 0)
vphi_smp phi_smp_drive 0 pwl({t_smp_on} 0 {t_smp_on + te} {vdd} {t_smp_on + te + w_smp} {vdd}
+ {t_smp_on + 2 * te + w_smp} 0
+ {g1 + t_smp_on} 0 {g1 + t_smp_on + te} {vdd}
+ {g1 + t_smp_on + te + w_smp} {vdd} {g1 + t_smp_on + 2 * te + w_smp} 0
+ {g2 + t_smp_on} 0 {g2 + t_smp_on + te} {vdd}
+ {g2 + t_smp_on + te + w_smp} {vdd} {g2 + t_smp_on + 2 * te + w_smp} 0
+ {f1 + t_smp_on} 0 {f1 + t_smp_on + te} {vdd}
+ {f1 + t_smp_on + te + w_smp} {vdd} {f1 + t_smp_on + 2 * te + w_smp} 0
+ {f2 + t_smp_on} 0 {f2 + t_smp_on + te} {vdd}
+ {f2 + t_smp_on + te + w_smp} {vdd} {f2 + t_smp_on + 2 * te + w_smp} 0
+ {f3 + t_smp_on} 0 {f3 + t_smp_on + te} {vdd}
+ {f3 + t_smp_on + te + w_smp} {vdd} {f3 + t_smp_on + 2 * te + w_smp} 0
+ {f4 + t_smp_on} 0 {f4 + t_smp_on + te} {vdd}
+ {f4 + t_smp_on + te + w_smp} {vdd} {f4 + t_smp_on + 2 * te + w_smp} 0)
vphi_cal phi_cal_drive 0 pwl({t_cal_on} 0 {t_cal_on + te} {vdd} {t_cal_on + te + w_cal} {vdd}
+ {t_cal_on + 2 * te + w_cal} 0
+ {g1 + t_cal_on} 0 {g1 + t_cal_on + te} {vdd}
+ {g1 + t_cal_on + te + w_cal} {vdd} {g1 + t_cal_on + 2 * te + w_cal} 0
+ {g2 + t_cal_on} 0 {g2 + t_cal_on + te} {vdd}
+ {g2 + t_cal_on + te + w_cal} {vdd} {g2 + t_cal_on + 2 * te + w_cal} 0
+ {f1 + t_cal_on} 0 {f1 + t_cal_on + te} {vdd}
+ {f1 + t_cal_on + te + w_cal} {vdd} {f1 + t_cal_on + 2 * te + w_cal} 0
+ {f2 + t_cal_on} 0 {f2 + t_cal_on + te} {vdd}
+ {f2 + t_cal_on + te + w_cal} {vdd} {f2 + t_cal_on + 2 * te + w_cal} 0
+ {f3 + t_cal_on} 0 {f3 + t_cal_on + te} {vdd}
+ {f3 + t_cal_on + te + w_cal} {vdd} {f3 + t_cal_on + 2 * te + w_cal} 0)
vphi_idle phi_idle_drive 0 pwl(0 0 {t_idle_on} 0 {t_idle_on + te} {vdd} {t_idle_off} {vdd}
+ {t_idle_off + te} 0)
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp phi_smp_drive PHI_SMP 200
rphi_cal phi_cal_drive PHI_CAL 200
rphi_idle phi_idle_drive PHI_IDLE 200

* TIMING READ BY THE CONTROL BLOCK
vtime_idle_on time_idle_on 0 {t_idle_on}
vtime_idle_off time_idle_off 0 {t_idle_off}
vtime_resume time_resume 0 {f1}

* COLUMNS, CORE AND THE BANK
* The rest of the bank is linear here: every figure is a ramp end after idle less a ramp end
* of the same run, which the bank's C(V) moves alike.
vin0_source vin0_drive 0 1.30
vin1_source vin1_drive 0 1.25
rin0 vin0_drive VIN0 10k
rin1 vin1_drive VIN1 10k
xdut VDDA 0 VTOP VTGT IBIAS VIN0 VIN1 PHI_RST PHI_RAMP PHI_SMP PHI_CAL PHI_IDLE RAMP CMP0 CMP1
+ ws_top
ccmp0 CMP0 0 5f
ccmp1 CMP1 0 5f
cbank RAMP 0 {20p * load}

* START OF THE LOCK SEARCH
.param vic = 0.6
.ic v(xdut.xrampgen.vctrl) = {vic}

* SAVED NODES
.save v(ramp) v(xdut.xrampgen.vctrl) v(vdda) i(vdda)
.save v(xdut.vdda_cmp) v(xdut.vbp) v(xdut.vbn) v(xdut.xrampgen.vbp_ota)
.save v(time_clock) v(time_frame) v(time_hold) v(time_ramp) v(time_reset_end)
.save v(time_idle_on) v(time_idle_off) v(time_resume)

.include $ROOT/benches/search.inc

.control
* FROM THE LOCK THROUGH IDLE
* The idle is static, so the steps may grow to idle_step there; they stay short at every
* phase edge, where the sources set breakpoints.
let t_stop = v(time_resume)[0] + 3 * $t_frame + $t_hold_end + $tclk
set t_stop = "$&t_stop"
alterparam vic = $vic_lock
reset
tran 20n $t_stop 0 500n
let t_idle_on = v(time_idle_on)[0]
let t_idle_off = v(time_idle_off)[0]
let t_resume = v(time_resume)[0]

* RAMP ENDS
* The last frame before idle is the lock; the one before it shows that the loop had settled.
let t_read = t_idle_on - $t_frame + $t_hold_end
set t_read = "$&t_read"
meas tran lock_end find v(ramp) at=$t_read
let t_read = t_idle_on - 2 * $t_frame + $t_hold_end
set t_read = "$&t_read"
meas tran settle_end find v(ramp) at=$t_read
let lock_settle_mv = 1000 * (lock_end - settle_end)
let ends = vector(4)
let frame = 0
while frame lt 4
  let t_read = t_resume + frame * $t_frame + $t_hold_end
  set t_read = "$&t_read"
  meas tran level find v(ramp) at=$t_read
  let ends[frame] = level
  let frame = frame + 1
end
let first_end_mv = 1000 * (ends[0] - 0.4)
let offsets_mv = 1000 * (ends - lock_end)
let lock_end_mv = 1000 * (lock_end - 0.4)

* PHASES UNTIL BACK WITHIN 1 MV OF THE LOCK
* Calibration phases after idle until this and every later ramp end of the record lie within
* 1 mV of the ramp end before idle; 4 means not within the record's three.
let phases = 4
let frame = 3
while frame ge 0
  if abs(offsets_mv[frame]) le 1
    let phases = frame
  else
    let frame = 0
  end
  let frame = frame - 1
end

* BIAS AFTER THE WAKE
* The columns' supply and bias lines and the OTA's tail gate at the start of the first reset
* after idle, against the same instant of the last frame before it: the largest difference.
* The column outputs can't be timed here, since the steps grow to half a microsecond along
* the ramp.
let bias_mv = 0
foreach node xdut.vdda_cmp xdut.vbp xdut.vbn xdut.xrampgen.vbp_ota
  let t_at = t_idle_on - $t_frame
  set t_at = "$&t_at"
  meas tran level_before find v($node) at=$t_at
  set t_at = "$&t_resume"
  meas tran level_after find v($node) at=$t_at
  let difference = 1000 * (level_after - level_before)
  if abs(difference) gt abs(bias_mv)
    let bias_mv = difference
  end
end

* VCTRL OVER THE IDLE
* Read from 20 us into the idle: VCTRL swings by up to a millivolt for a few microseconds as
* the columns' supply collapses, and comes back, since that is charge moved and returned.
let t_from = t_idle_on + 20u
set t_from = "$&t_from"
set t_idle_off = "$&t_idle_off"
meas tran vctrl_before find v(xdut.xrampgen.vctrl) at=$t_from
meas tran vctrl_after find v(xdut.xrampgen.vctrl) at=$t_idle_off
let droop_mv = 1000 * (vctrl_after - vctrl_before)

* IDLE POWER OVER ITS LAST MILLISECOND
let t_power = t_idle_off - 1m
set t_power = "$&t_power"
meas tran idle_current avg i(vdda) from=$t_power to=$t_idle_off
meas tran idle_level avg v(vdda) from=$t_power to=$t_idle_off
let idle_power_uw = -1e6 * idle_current * idle_level

echo "ramp ends after idle less the lock: $&offsets_mv mV"
echo "lock_end_mv = $&lock_end_mv"
echo "lock_settle_mv = $&lock_settle_mv"
echo "idle_first_end_mv = $&first_end_mv"
echo "idle_recovery_phases = $&phases"
echo "idle_bias_return_mv = $&bias_mv"
echo "idle_vctrl_droop_mv = $&droop_mv"
echo "idle_power_uw = $&idle_power_uw"
.endc

.end
