// Self-checking testbench of ws_ctrl around the real-number ramp generator and two columns.
`timescale 1ns / 1ps
module ws_ctrl_logic_tb;

  localparam realtime HALF_PERIOD = 2.77778;            // 180 MHz
  localparam int      N_RST = 256;
  localparam int      N_CAL = 256;
  localparam int      N_WAKE = 256;
  localparam int      N_GAP = 4;
  localparam int      IDLE_CLOCKS = 3000;               // idle length of each case
  localparam int      FULL_SCALE = 4095;
  localparam int      RECORD_LENGTH = 4200;             // RAMP events from reset to ramp end
  localparam real     CALIBRATED_SLOPE = 1.0 / 22.756e-6;  // V/s, as the column model takes it
  localparam realtime EDGE_MARGIN = 0.002;              // ns, comparator edge to clock edge

  // INPUT LEVELS
  localparam real DARK = 1.30;
  localparam real SIGNAL = 0.50;                        // 0.8 V under the dark level
  localparam real ABOVE_TOP = 1.50;
  localparam real BELOW_TARGET = 0.30;

  // LOCK
  localparam real LOCK_BAND_MV = 8.0;
  localparam real SETTLED_MV = 0.03;                    // ramp end change from the frame before
  localparam int  LOCK_PHASES = 16;
  localparam real END_BOUND_MV = 0.12;                  // half an LSB of the 1 V ramp
  localparam real VCTRL_BOUND_MV = 0.05;

  // SPAN
  localparam real SPAN_MIN = 3211.46;                   // 3277 codes - 2%
  localparam real SPAN_MAX = 3342.54;                   // 3277 codes + 2%

  int ACQ_LEN[7] = '{13200, 7334, 4075, 2264, 1258, 699, 389};

  // LOGIC
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        acq = 1'b1;
  logic        enable = 1'b1;
  logic [1:0]  cmp;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid;
  logic [11:0] code0, code1;

  ws_ctrl control (.*);

  always #HALF_PERIOD clk = ~clk;

  // ANALOG
  real vtop = 1.4;
  real vtgt = 0.4;
  real load = 1.0;
  real bright = 0.0;
  real ramp;
  real vctrl;
  real vin0;
  real vin1;

  initial begin
    #0;
    vin0 = DARK;
    vin1 = DARK;
  end

  ws_rampgen_model core (
      .phi_rst (phi_rst),
      .phi_ramp(phi_ramp),
      .phi_smp (phi_smp),
      .phi_cal (phi_cal),
      .vtop    (vtop),
      .vtgt    (vtgt),
      .load    (load),
      .bright  (bright),
      .ramp    (ramp),
      .vctrl   (vctrl)
  );

  ws_comp_model column0 (.ramp(ramp), .vin(vin0), .out(cmp[0]));
  ws_comp_model column1 (.ramp(ramp), .vin(vin1), .out(cmp[1]));

  // FAILURES
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  // COMPARATOR DELAY OF THE COLUMN MODEL
  ws_table comparator_delay ();

  string folder;
  initial begin
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "no +tables=FOLDER");
    comparator_delay.load({folder, "/model_comp.txt"});
  end

  // RAMP RECORD
  // Every RAMP event that the columns see, from the start of reset to the end of the ramp.
  real     record_time  [RECORD_LENGTH];
  real     record_level [RECORD_LENGTH];
  int      samples = 0;
  bit      recording = 1'b0;
  realtime first_edge;                                 // first counting clock
  realtime clock_period = 0.0;

  // A reset starts as the sink joins RAMP, which after idle is well after S_RST closed.
  always @(posedge phi_ramp) begin
    samples   = 0;
    recording = 1'b1;
  end

  always @(negedge phi_ramp) recording = 1'b0;

  always @(ramp)
    if (recording) begin
      if (samples < RECORD_LENGTH) begin
        record_time[samples]  = $realtime;
        record_level[samples] = ramp;
        samples++;
      end else begin
        fail("RAMP record full");
        recording = 1'b0;
      end
    end

  // Counting starts four clocks after S_RST opens; the sink is already on RAMP.
  always @(negedge phi_rst) first_edge = $realtime + 4 * clock_period;

  initial begin
    realtime previous;
    @(posedge clk);
    previous = $realtime;
    @(posedge clk);
    clock_period = $realtime - previous;
  end

  // EXPECTED CODE
  // The comparator falls at the crossing interpolated between two RAMP events plus the
  // tabulated delay, rounded to the 1 ps time step. It reaches the counter through the two
  // synchroniser stages, so the count takes in every clock from the first counting clock to
  // the second clock after the fall: floor((t_fall - t_first) / T) + 3, held to 0..4095. With
  // no fall the column counts to full scale if RAMP stays above its input, else not at all.
  // A fall within EDGE_MARGIN of a clock edge may be seen at either edge, so the code may be
  // one off there.
  int      expected_code;
  bit      edge_case;

  task automatic expect_code(input real level);
    realtime fall;
    real     clocks;
    bit      found;
    found = 1'b0;
    for (int index = 1; index < samples && !found; index++)
      if (record_level[index-1] > level && !(record_level[index] > level)) begin
        real     slope;
        realtime crossing;
        realtime delay;
        slope    = CALIBRATED_SLOPE;
        crossing = record_time[index];
        if (record_time[index] > record_time[index-1]) begin
          slope = (record_level[index-1] - record_level[index])
                / ((record_time[index] - record_time[index-1]) * 1.0e-9);
          crossing = record_time[index-1] + (record_time[index] - record_time[index-1])
                   * (record_level[index-1] - level) / (record_level[index-1] - record_level[index]);
        end
        if (slope <= 0.0) slope = CALIBRATED_SLOPE;
        delay = crossing + comparator_delay.at(level, slope) - record_time[index];
        fall  = record_time[index] + $floor(delay * 1000.0 + 0.5) / 1000.0;
        found = 1'b1;
      end
    edge_case = 1'b0;
    if (!found) begin
      expected_code = record_level[samples-1] > level ? FULL_SCALE : 0;
      return;
    end
    clocks = (fall - first_edge) / clock_period;
    expected_code = $rtoi($floor(clocks)) + 3;
    edge_case = (clocks - $floor(clocks)) * clock_period < EDGE_MARGIN
             || ($floor(clocks) + 1.0 - clocks) * clock_period < EDGE_MARGIN;
    if (expected_code < 0) expected_code = 0;
    if (expected_code > FULL_SCALE) expected_code = FULL_SCALE;
  endtask

  // CODES
  function automatic int decode(input logic [11:0] code, input logic [11:0] start);
    logic [11:0] gray;
    logic [11:0] binary;
    gray = code ^ start;
    binary[11] = gray[11];
    for (int index = 10; index >= 0; index--) binary[index] = binary[index+1] ^ gray[index];
    return int'(binary);
  endfunction

  logic [11:0] frame_code0;
  logic [11:0] frame_code1;
  bit          codes_seen = 1'b0;

  always @(posedge clk)
    if (code_valid) begin
      frame_code0 = code0;
      frame_code1 = code1;
      codes_seen  = 1'b1;
    end

  // COMPLEMENT ON EVERY CLOCK
  // Checked while both columns sit at the same input; one failure a frame at most.
  bit complement_checked = 1'b0;
  bit complement_broken = 1'b0;

  always @(negedge clk)
    if (complement_checked && rst_n && !complement_broken) begin
      if (control.count1 !== ~control.count0) begin
        complement_broken = 1'b1;
        fail($sformatf("odd count %h is not the complement of even count %h", control.count1,
                       control.count0));
      end else if (code1 !== ~code0) begin
        complement_broken = 1'b1;
        fail($sformatf("odd code %h is not the complement of even code %h", code1, code0));
      end
    end

  always @(posedge phi_ramp) complement_broken = 1'b0;

  // CALIBRATION PHASES AND RAMP ENDS
  int  cal_clocks = 0;
  int  cal_lengths[$];
  bit  calibrating = 1'b0;
  real end_mv;                                          // held RAMP less VTGT
  real held_vctrl;

  always @(posedge clk) if (phi_cal) cal_clocks++;

  always @(negedge phi_cal)
    if (calibrating) begin
      cal_lengths.push_back(cal_clocks);
      cal_clocks  = 0;
      calibrating = 1'b0;
    end

  always @(posedge phi_cal) begin
    calibrating = 1'b1;
    end_mv      = 1000.0 * (ramp - vtgt);
    held_vctrl  = vctrl;
  end

  // INPUT STEPS
  // The column model moves its output only on RAMP events, so an input may change only where
  // RAMP is on the same side of the old and the new level: as reset starts (RAMP still near
  // VTGT) or half way through it (RAMP at VTOP).
  function automatic bit same_side(input real old_level, input real new_level);
    return (ramp > old_level) == (ramp > new_level);
  endfunction

  task automatic apply_levels(input real even_level, input real odd_level);
    bit even_done;
    bit odd_done;
    even_done = same_side(vin0, even_level);
    odd_done  = same_side(vin1, odd_level);
    if (even_done) vin0 = even_level;
    if (odd_done) vin1 = odd_level;
    repeat (N_RST / 2) @(posedge clk);
    if (!even_done) begin
      if (same_side(vin0, even_level)) vin0 = even_level;
      else fail($sformatf("even input cannot step from %.2f to %.2f V", vin0, even_level));
    end
    if (!odd_done) begin
      if (same_side(vin1, odd_level)) vin1 = odd_level;
      else fail($sformatf("odd input cannot step from %.2f to %.2f V", vin1, odd_level));
    end
  endtask

  // ONE FRAME
  // Levels are set as the frame's reset starts; the frame ends with its calibration phase.
  int  frame = 0;
  int  even;
  int  odd;
  real previous_end_mv = 1.0e6;

  task automatic check_column(input string name, input real level, input logic [11:0] code,
                              input int value);
    expect_code(level);
    if ($isunknown(code)) fail($sformatf("frame %0d: %s code %b is unknown", frame, name, code));
    else if (edge_case && (value > expected_code + 1 || value < expected_code - 1))
      fail($sformatf("frame %0d: %s code %0d at %.3f V, expected %0d +- 1 (edge)", frame, name,
                     value, level, expected_code));
    else if (!edge_case && value != expected_code)
      fail($sformatf("frame %0d: %s code %0d at %.3f V, expected %0d", frame, name, value, level,
                     expected_code));
  endtask

  task automatic run_frame(input real even_level, input real odd_level);
    @(posedge phi_ramp);
    codes_seen = 1'b0;
    apply_levels(even_level, odd_level);
    @(negedge phi_cal);
    if (!codes_seen) fail($sformatf("frame %0d gave no codes", frame));
    if (samples < 2) fail($sformatf("frame %0d has no RAMP record", frame));
    even = decode(frame_code0, 12'h000);
    odd  = decode(frame_code1, 12'hFFF);
    check_column("even", vin0, frame_code0, even);
    check_column("odd", vin1, frame_code1, odd);
    $display("frame %0d: inputs %.2f %.2f V, codes %0d %0d, ramp end %+.4f mV, VCTRL %.6f V",
             frame, vin0, vin1, even, odd, end_mv, held_vctrl);
    frame++;
  endtask

  task automatic run_locked_frame(input real even_level, input real odd_level);
    run_frame(even_level, odd_level);
    if (end_mv > LOCK_BAND_MV || end_mv < -LOCK_BAND_MV)
      fail($sformatf("frame %0d: ramp end %+.3f mV is off lock", frame - 1, end_mv));
  endtask

  // LOCK LEFT ALONE
  real reference_end_mv;
  real reference_vctrl;

  task automatic keep_reference;
    reference_end_mv = end_mv;
    reference_vctrl  = held_vctrl;
  endtask

  task automatic check_lock_kept;
    if (end_mv - reference_end_mv > END_BOUND_MV || reference_end_mv - end_mv > END_BOUND_MV)
      fail($sformatf("frame %0d: ramp end moved %+.4f mV", frame - 1, end_mv - reference_end_mv));
    if (1000.0 * (held_vctrl - reference_vctrl) > VCTRL_BOUND_MV
        || 1000.0 * (reference_vctrl - held_vctrl) > VCTRL_BOUND_MV)
      fail($sformatf("frame %0d: VCTRL moved %+.4f mV", frame - 1,
                     1000.0 * (held_vctrl - reference_vctrl)));
  endtask

  task automatic check_span(input string name, input int dark, input int signal);
    if (signal - dark < SPAN_MIN || signal - dark > SPAN_MAX)
      fail($sformatf("%s span %0d codes", name, signal - dark));
    else $display("%s span %0d codes", name, signal - dark);
  endtask

  task automatic check_phases(input int first, input string after);
    for (int index = 0; index < cal_lengths.size(); index++) begin
      int wanted;
      wanted = index < first ? ACQ_LEN[index] : N_CAL;
      if (cal_lengths[index] != wanted)
        fail($sformatf("calibration phase %0d after %s has %0d clocks, expected %0d", index,
                       after, cal_lengths[index], wanted));
    end
  endtask

  // IDLE LEVELS
  // S_RST holds RAMP at VTOP with the sink dumped, S_SMP and S_CAL open, and no codes.
  int idle_clocks = 0;

  always @(negedge clk)
    if (rst_n && phi_idle) begin
      idle_clocks++;
      if (!phi_rst || phi_ramp || phi_smp || phi_cal)
        fail($sformatf("idle levels rst %b ramp %b smp %b cal %b", phi_rst, phi_ramp, phi_smp,
                       phi_cal));
      if (code_valid) fail("code_valid in idle");
    end

  // WAKE
  // From the fall of phi_idle, S_RST stays closed for the wake and the reset, and the sink
  // joins RAMP for the last N_RST clocks of it.
  int wake_clocks = -1;
  int sink_clocks = 0;

  always @(posedge clk) begin
    if (wake_clocks >= 0) begin
      if (phi_rst) begin
        wake_clocks++;
        if (phi_ramp) sink_clocks++;
      end else begin
        if (wake_clocks != N_WAKE + N_RST || sink_clocks != N_RST)
          fail($sformatf("S_RST closed %0d clocks after idle, the sink on RAMP %0d, expected %0d and %0d",
                         wake_clocks, sink_clocks, N_WAKE + N_RST, N_RST));
        wake_clocks = -1;
      end
    end
  end

  always @(negedge phi_idle) begin
    wake_clocks = rst_n ? 0 : -1;
    sink_clocks = 0;
  end

  // IDLE CASES
  // enable falls in one phase of a locked frame. The frame must end with its codes and its
  // calibration phase, then idle. enable rises again after IDLE_CLOCKS, and the frames after
  // it must run on the held lock with normal calibration phases.
  typedef enum {IN_RESET, IN_RAMP, IN_HOLD, IN_CAL} drop_t;

  task automatic drop_enable(input drop_t where);
    @(posedge phi_ramp);
    case (where)
      IN_RESET: repeat (20) @(posedge clk);
      IN_RAMP: begin
        @(negedge phi_rst);
        repeat (1000) @(posedge clk);
      end
      IN_HOLD: begin
        @(posedge phi_smp);
        repeat (2) @(posedge clk);
      end
      IN_CAL: begin
        @(posedge phi_cal);
        repeat (100) @(posedge clk);
      end
    endcase
    #1 enable = 1'b0;
  endtask

  task automatic enter_idle(input string name);
    int waited;
    waited = 0;
    while (!phi_idle && waited < N_GAP + 8) begin
      @(posedge clk);
      waited++;
    end
    if (!phi_idle) fail($sformatf("%s: no idle after the frame", name));
    else if (waited < N_GAP) fail($sformatf("%s: idle %0d clocks after S_CAL opened", name, waited));
  endtask

  task automatic stay_idle(input string name);
    real vctrl_before;
    vctrl_before = vctrl;
    idle_clocks = 0;
    repeat (IDLE_CLOCKS) @(posedge clk);
    if (idle_clocks < IDLE_CLOCKS - 1)
      fail($sformatf("%s: %0d idle clocks of %0d", name, idle_clocks, IDLE_CLOCKS));
    if (1000.0 * (vctrl - vctrl_before) > VCTRL_BOUND_MV
        || 1000.0 * (vctrl_before - vctrl) > VCTRL_BOUND_MV)
      fail($sformatf("%s: VCTRL moved %+.4f mV in idle", name, 1000.0 * (vctrl - vctrl_before)));
  endtask

  task automatic leave_idle(input string name);
    #1 enable = 1'b1;
    // two synchroniser stages, the state change and the output register
    repeat (4) @(posedge clk);
    @(negedge clk);
    if (phi_idle) fail($sformatf("%s: still idle four clocks after enable rose", name));
  endtask

  task automatic resume(input string name);
    cal_lengths.delete();
    repeat (2) begin
      run_locked_frame(DARK, DARK);
      check_lock_kept();
    end
    check_phases(0, name);
    if (cal_lengths.size() != 2) fail($sformatf("%s: %0d calibration phases in two frames", name,
                                                 cal_lengths.size()));
  endtask

  task automatic idle_case(input drop_t where);
    string name;
    name = $sformatf("idle from %s", where.name());
    fork
      run_locked_frame(DARK, DARK);
      drop_enable(where);
    join
    check_lock_kept();
    enter_idle(name);
    stay_idle(name);
    leave_idle(name);
    resume(name);
    $display("%s: frames resumed, ramp end %+.4f mV", name, end_mv);
  endtask

  // RUN
  int dark_even;
  int dark_odd;
  int phases;
  bit locked;

  initial begin
    // POWER-ON WITH ACQ HIGH
    // acq is tied to the power-on reset and falls as rst_n rises.
    repeat (10) @(posedge clk);
    #1;
    rst_n = 1'b1;
    acq   = 1'b0;
    complement_checked = 1'b1;

    // ACQUISITION
    locked = 1'b0;
    for (phases = 1; phases <= LOCK_PHASES && !locked; phases++) begin
      run_frame(DARK, DARK);
      locked = phases > 7 && end_mv <= LOCK_BAND_MV && end_mv >= -LOCK_BAND_MV
            && end_mv - previous_end_mv <= SETTLED_MV && previous_end_mv - end_mv <= SETTLED_MV;
      previous_end_mv = end_mv;
    end
    if (!locked) fail($sformatf("no settled lock in %0d calibration phases", LOCK_PHASES));
    else $display("settled lock after %0d calibration phases", phases - 1);

    // SAME INPUT IN BOTH COLUMNS
    run_locked_frame(DARK, DARK);
    keep_reference();
    run_locked_frame(BELOW_TARGET, BELOW_TARGET);
    if (even != FULL_SCALE || odd != FULL_SCALE)
      fail($sformatf("never-tripping codes %0d %0d, expected %0d", even, odd, FULL_SCALE));
    check_lock_kept();
    run_locked_frame(DARK, DARK);
    check_lock_kept();
    dark_even = even;
    dark_odd  = odd;
    complement_checked = 1'b0;

    // SIGNAL IN EACH COLUMN
    run_locked_frame(SIGNAL, DARK);
    check_span("even", dark_even, even);
    run_locked_frame(DARK, SIGNAL);
    check_span("odd", dark_odd, odd);
    keep_reference();

    // OUT OF RANGE, BOTH WAYS
    run_locked_frame(ABOVE_TOP, BELOW_TARGET);
    if (even != 0 || odd != FULL_SCALE)
      fail($sformatf("codes %0d %0d above VTOP and below VTGT, expected 0 %0d", even, odd,
                     FULL_SCALE));
    check_lock_kept();
    run_locked_frame(DARK, DARK);
    check_lock_kept();
    run_locked_frame(BELOW_TARGET, ABOVE_TOP);
    if (even != FULL_SCALE || odd != 0)
      fail($sformatf("codes %0d %0d below VTGT and above VTOP, expected %0d 0", even, odd,
                     FULL_SCALE));
    check_lock_kept();
    run_locked_frame(DARK, DARK);
    check_lock_kept();

    // ACQUISITION SCHEDULE AFTER POWER-ON
    check_phases(7, "power-on");

    // WARM RESET WITH ACQ LOW
    @(posedge code_valid);
    @(posedge clk);
    #1;
    rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #1;
    cal_lengths.delete();
    rst_n = 1'b1;
    repeat (3) run_locked_frame(DARK, DARK);
    check_phases(0, "a warm reset");
    keep_reference();

    // IDLE FROM EACH PHASE
    idle_case(IN_RESET);
    idle_case(IN_RAMP);
    idle_case(IN_HOLD);
    idle_case(IN_CAL);

    // ENABLE LOW FOR LESS THAN A FRAME
    // It falls in the ramp and rises in the hold, before the frame ends: no idle.
    fork
      run_locked_frame(DARK, DARK);
      begin
        drop_enable(IN_RAMP);
        @(posedge phi_smp);
        #1 enable = 1'b1;
      end
    join
    idle_clocks = 0;
    run_locked_frame(DARK, DARK);
    check_lock_kept();
    if (idle_clocks != 0) fail($sformatf("enable low within a frame gave %0d idle clocks", idle_clocks));

    // RESET DURING IDLE
    // A warm reset with enable still low runs one frame and idles again.
    fork
      run_locked_frame(DARK, DARK);
      drop_enable(IN_RAMP);
    join
    enter_idle("reset in idle");
    repeat (500) @(posedge clk);
    #1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    if (phi_idle !== 1'b0) fail("phi_idle not cleared by the reset");
    repeat (8) @(posedge clk);
    #1;
    cal_lengths.delete();
    rst_n = 1'b1;
    run_locked_frame(DARK, DARK);
    check_lock_kept();
    check_phases(0, "a reset in idle");
    enter_idle("reset in idle");
    stay_idle("reset in idle");
    leave_idle("reset in idle");
    resume("reset in idle");
    $display("reset in idle: frames resumed, ramp end %+.4f mV", end_mv);

    $display("logic bench complete: %0d frames", frame);
    $display("failures = %0d", failures);
    $finish;
  end

  // TIME-OUT
  // The run needs about 50 frames and five idles; 3 ms of simulated time is 120 normal frames.
  initial begin
    #3ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
