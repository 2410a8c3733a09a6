* whiteslope top: whole circuit with its control logic from 3 mV off lock, then a dark frame and a signal frame

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/spice/ws_top.spice
.include $ROOT/benches/supplies.inc
.param load = 1.0

* LOGIC START
* The logic's clock, made in tb/ws_ctrl_cosim.sv, rises at half a clock and every clock
* after it. rst_n rises after ten clocks, and the sequencer's reset phase starts on the
* fourth rising edge after that.
.param t_release = {10.25 * tclk}
.param t_start = {13.5 * tclk}

* RESET AND ACQ
vrst rst_drive 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
rrst rst_drive rst_n 1k
crst rst_n 0 5f
racq acq 0 1k
renable enable VDDA 1k

* CONTROL LOGIC
aadc [rst_n acq enable CMP1 CMP0] [rst_d acq_d enable_d cmp1_d cmp0_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
actl [rst_d acq_d enable_d cmp1_d cmp0_d]
+ [phi_rst_d phi_ramp_d phi_smp_d phi_cal_d phi_idle_d valid_d
+  c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+  c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ws_ctrl_cosim.vvp"] delay=1p
adac [phi_rst_d phi_ramp_d phi_smp_d phi_cal_d phi_idle_d valid_d
+  c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+  c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0]
+ [phi_rst_drive phi_ramp_drive phi_smp_drive phi_cal_drive phi_idle_drive code_valid
+  code1_11 code1_10 code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1
+  code1_0 code0_11 code0_10 code0_9 code0_8 code0_7 code0_6 code0_5 code0_4 code0_3 code0_2
+  code0_1 code0_0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
rphi_rst phi_rst_drive PHI_RST 200
rphi_ramp phi_ramp_drive PHI_RAMP 200
rphi_smp phi_smp_drive PHI_SMP 200
rphi_cal phi_cal_drive PHI_CAL 200
rphi_idle phi_idle_drive PHI_IDLE 200

* COLUMN INPUTS: DARK, THEN 0.8 V BELOW
.param t_signal = {t_start + 3 * t_frame + 100 * tclk}
vin0_source vin0_drive 0 pwl(0 1.30 {t_signal} 1.30 {t_signal + 1n} 0.50)
vin1_source vin1_drive 0 pwl(0 1.25 {t_signal} 1.25 {t_signal + 1n} 0.45)
rin0 vin0_drive VIN0 10k
rin1 vin1_drive VIN1 10k

* WHOLE CIRCUIT AND THE BANK LOAD
xdut VDDA 0 VTOP VTGT IBIAS VIN0 VIN1 PHI_RST PHI_RAMP PHI_SMP PHI_CAL PHI_IDLE RAMP CMP0 CMP1
+ ws_top
* The bank's C(V) tables were written into this folder by the lock search deck of the same run.
* The bank follows column 0: a dark frame at 1.30 V, then a flat bright frame at 0.50 V.
.include bank_table.spice
bbank_image bank_image 0 V = '(1.30 - v(vin0_drive)) / 0.80'
.include $ROOT/benches/bank_load.inc
cwire RAMP 0 {20p * load - bank_columns * bank_mean}

* START 3 MV OFF LOCK
* vic lies 3 mV of ramp end above the locked VCTRL that benches/lock_search.sp finds with
* bench phases, so that the loop, not the search, brings the ramp end in over two frames
* before the dark frame; a loop of the wrong sign runs away. Icarus runs once in an ngspice
* process, so the search can't share this deck's circuit.
.ic v(xdut.xrampgen.vctrl) = {vic}
.tran 5n {t_start + 4 * t_frame} 0 50n

* SAVED NODES
* Only what the control block reads is kept, which holds memory to a few hundred MB.
.save v(ramp) v(phi_rst) v(vdda) i(vdda)
.save v(time_clock) v(time_frame) v(time_hold) v(time_ramp)
.save v(code0_0) v(code0_1) v(code0_2) v(code0_3) v(code0_4) v(code0_5)
.save v(code0_6) v(code0_7) v(code0_8) v(code0_9) v(code0_10) v(code0_11)
.save v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5)
.save v(code1_6) v(code1_7) v(code1_8) v(code1_9) v(code1_10) v(code1_11)

.control
set num_threads=1
run
let tclk = v(time_clock)[0]
let t_frame = v(time_frame)[0]
let t_hold_end = v(time_hold)[0]
let t_start = v(time_ramp)[0] - 260 * tclk

* FRAME ALIGNMENT
* The logic's frame must start and repeat where the timing sources say, or the codes and
* ramp ends below are read at the wrong times.
meas tran phi_rst_rise when v(phi_rst)=0.9 rise=1
meas tran phi_rst_third when v(phi_rst)=0.9 rise=3
let misalignment = abs(phi_rst_rise - t_start) / tclk
let frame_error = abs(phi_rst_third - phi_rst_rise - 2 * t_frame) / tclk
if misalignment gt 0.5
  echo "frame start at $&phi_rst_rise, expected $&t_start"
  quit 1
end
if frame_error gt 0.5
  echo "logic frame differs from the bench frame by $&frame_error clocks"
  quit 1
end

* CODES AND RAMP ENDS OF THE DARK AND SIGNAL FRAMES
echo "" > codes.txt
let frame = 2
foreach frame_name dark signal
  let t_read = frame * t_frame + t_hold_end
  set t_read = "$&t_read"
  let raw_even = 0
  let raw_odd = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran level_even find v(code0_$bit) at=$t_read
    meas tran level_odd find v(code1_$bit) at=$t_read
    let raw_even = raw_even + weight * (level_even gt 0.9)
    let raw_odd = raw_odd + weight * (level_odd gt 0.9)
    let weight = 2 * weight
  end
  echo "$frame_name even $&raw_even" >> codes.txt
  echo "$frame_name odd $&raw_odd" >> codes.txt
  meas tran bottom find v(ramp) at=$t_read
  let error_mv = 1000 * (bottom - 0.4)
  echo "bottom error, $frame_name frame: $&error_mv mV"
  let frame = frame + 1
end

* SUPPLY POWER OVER THE DARK AND SIGNAL FRAMES
let t_from = t_start + 2 * t_frame
let t_to = t_start + 4 * t_frame
set t_from = "$&t_from"
set t_to = "$&t_to"
meas tran supply_current avg i(vdda) from=$t_from to=$t_to
meas tran supply_level avg v(vdda) from=$t_from to=$t_to
let power_mw = -1000 * supply_current * supply_level
echo "bottom_error_mv = $&error_mv"
echo "analog_power_mw = $&power_mw"
.endc

.end
