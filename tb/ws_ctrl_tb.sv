// Self-checking testbench of the conversion control logic.
`timescale 1ns / 1ps
module ws_ctrl_tb;

  localparam int N_CAL = 256;
  int ACQ_LEN[7] = '{13200, 7334, 4075, 2264, 1258, 699, 389};

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        acq = 1'b0;
  logic        enable = 1'b1;
  logic [1:0]  cmp = 2'b11;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid;
  logic [11:0] code0, code1;
  int          failures = 0;

  ws_ctrl #(.N_CAL(N_CAL)) dut (.*);

  always #2.778 clk = ~clk;

  function automatic int decode(input logic [11:0] code, input logic [11:0] start);
    logic [11:0] gray;
    logic [11:0] binary;
    gray = code ^ start;
    binary[11] = gray[11];
    for (int index = 10; index >= 0; index--) binary[index] = binary[index+1] ^ gray[index];
    return int'(binary);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // COMPLEMENT ON EVERY CLOCK
  // Whenever both comparators agree, the odd counter and its register hold the complement.
  logic check_complement = 1'b0;
  always @(negedge clk) begin
    if (check_complement && rst_n) begin
      if (dut.count1 !== ~dut.count0) fail($sformatf("count1 %h is not ~count0 %h", dut.count1, dut.count0));
      if (code1 !== ~code0) fail($sformatf("code1 %h is not ~code0 %h", code1, code0));
    end
  end

  // PHASE WATCHERS
  // The sink runs from the start of reset; counting starts GAP clocks after S_RST opens.
  localparam int GAP = 4;
  int ramp_clock = -1;
  int cal_clocks = 0;
  int cal_lengths[$];
  always @(posedge clk) begin
    if (phi_ramp && !phi_rst) ramp_clock++;
    else ramp_clock = -1 - GAP;
    if (phi_cal) cal_clocks++;
    else if (cal_clocks != 0) begin
      cal_lengths.push_back(cal_clocks);
      cal_clocks = 0;
    end
  end

  // No two conflicting switches at once
  always @(negedge clk) begin
    if (rst_n && phi_rst && phi_cal) fail("S_RST and S_CAL closed together");
    if (rst_n && phi_ramp && phi_smp) fail("sink on RAMP while it is held");
    if (rst_n && phi_idle && !(phi_rst && !phi_ramp && !phi_smp && !phi_cal))
      fail("idle levels other than S_RST closed and the sink dumped");
    if (rst_n && phi_rst && phi_smp) fail("S_SMP closed during reset");
    if (rst_n && phi_cal && !phi_smp) fail("calibration without S_SMP");
  end

  // The sink joins RAMP exactly one reset length before S_RST opens, after idle too.
  localparam int N_RST = 256;
  int  sink_clocks = 0;
  logic reset_before = 1'b0;
  always @(posedge clk) begin
    if (rst_n && reset_before && !phi_rst && sink_clocks != N_RST)
      fail($sformatf("sink on RAMP %0d clocks before S_RST opened", sink_clocks));
    sink_clocks  = phi_rst && phi_ramp ? sink_clocks + 1 : 0;
    reset_before = phi_rst;
  end

  // Drive the comparators from the ramp clock: each column flips at its own clock.
  int flip_even = 5000;
  int flip_odd = 5000;
  always @(posedge clk) begin
    #0.5;
    cmp[0] = !(ramp_clock >= flip_even);
    cmp[1] = !(ramp_clock >= flip_odd);
    if (!phi_ramp || phi_rst) cmp = 2'b11;
  end

  task automatic next_codes(output int even, output int odd);
    @(posedge code_valid);
    @(negedge clk);
    even = decode(code0, 12'h000);
    odd  = decode(code1, 12'hFFF);
  endtask

  task automatic power_on(input logic acq_level, input bit acq_falls_with_reset);
    rst_n = 1'b0;
    acq   = acq_level;
    cal_lengths.delete();
    repeat (10) @(posedge clk);
    #1.0;
    rst_n = 1'b1;
    if (acq_falls_with_reset) acq = 1'b0;
  endtask

  int even, odd;

  initial begin
    // NORMAL FRAME AFTER A WARM RESET
    power_on(1'b0, 1'b0);
    check_complement = 1'b1;
    next_codes(even, odd);
    if (even != 4095 || odd != 4095) fail($sformatf("never-flip codes %0d %0d, expected 4095", even, odd));

    // BOTH COLUMNS FLIP AT THE SAME CLOCK
    flip_even = 3891;
    flip_odd  = 3891;
    next_codes(even, odd);
    next_codes(even, odd);
    if (odd - even > 1 || even - odd > 1) fail($sformatf("flip at 3891: even %0d, odd %0d", even, odd));
    if (even < 3880 || even > 3900) fail($sformatf("flip at 3891 decodes as %0d", even));
    check_complement = 1'b0;

    // DARK AND SIGNAL CLOCKS OF THE TWO COLUMNS, BOTH ORDERS
    flip_even = 614;
    flip_odd  = 3891;
    next_codes(even, odd);
    next_codes(even, odd);
    if (odd - even != 3277) fail($sformatf("614/3891: span %0d, expected 3277", odd - even));
    flip_even = 3891;
    flip_odd  = 614;
    next_codes(even, odd);
    next_codes(even, odd);
    if (even - odd != 3277) fail($sformatf("3891/614: span %0d, expected 3277", even - odd));
    if (cal_lengths.size() == 0 || cal_lengths[0] != N_CAL)
      fail("warm reset did not start with a normal calibration phase");

    // ACQUISITION AFTER POWER-ON: acq falls as rst_n rises
    power_on(1'b1, 1'b1);
    repeat (9) next_codes(even, odd);
    @(negedge phi_cal);
    @(posedge clk);
    @(negedge clk);
    for (int index = 0; index < 7; index++)
      if (cal_lengths.size() <= index || cal_lengths[index] != ACQ_LEN[index])
        fail($sformatf("acquisition phase %0d has %0d clocks, expected %0d", index,
                       cal_lengths.size() > index ? cal_lengths[index] : -1, ACQ_LEN[index]));
    if (cal_lengths.size() < 8 || cal_lengths[7] != N_CAL) fail("no normal phase after acquisition");

    // WARM RESET KEEPS THE LOCK
    power_on(1'b0, 1'b0);
    next_codes(even, odd);
    @(negedge phi_cal);
    @(posedge clk);
    @(negedge clk);
    if (cal_lengths.size() == 0 || cal_lengths[0] != N_CAL)
      fail($sformatf("warm reset ran a %0d-clock calibration phase", cal_lengths.size() ? cal_lengths[0] : -1));

    // IDLE AFTER THE FRAME, THEN FRAMES ON THE HELD LOCK
    next_codes(even, odd);
    #1 enable = 1'b0;
    @(negedge phi_cal);
    repeat (5 + 1) @(posedge clk);
    @(negedge clk);
    if (!phi_idle) fail("no idle after the frame in which enable fell");
    cal_lengths.delete();
    repeat (2000) @(posedge clk);
    if (!phi_idle || code_valid) fail("idle left while enable is low");
    #1 enable = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk);
    if (phi_idle) fail("idle held four clocks after enable rose");
    next_codes(even, odd);
    @(negedge phi_cal);
    @(posedge clk);
    @(negedge clk);
    if (cal_lengths.size() != 1 || cal_lengths[0] != N_CAL)
      fail("frames after idle did not resume with a normal calibration phase");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
