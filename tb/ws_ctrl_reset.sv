// Reset test of ws_ctrl: every output bit must be known from the fourth clock of reset on, enable high or low.
`timescale 1ns / 100fs
module ws_ctrl_reset;

  localparam realtime HALF_PERIOD = 2.7778;  // 5.5556 ns
  localparam int N_RST  = 256;
  localparam int N_GAP  = 4;
  localparam int N_RAMP = 4096;
  localparam int N_HOLD = 8;
  localparam int N_CAL  = 256;
  localparam int FIRST_ACQUISITION = 13200;
  localparam int FRAME = N_RST + 3 * N_GAP + N_RAMP + N_HOLD + N_CAL;
  localparam int RESET_CLOCKS = 180;  // 1 us, a short power-on reset
  localparam int SETTLE_CLOCKS = 4;   // clocks that ws_ctrl asks for in reset
  localparam int REPORT_LIMIT = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        acq = 1'b0;
  logic        enable = 1'b1;
  logic [1:0]  cmp = 2'b11;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid;
  logic [11:0] code0, code1;

  ws_ctrl #(
      .N_RST (N_RST),
      .N_GAP (N_GAP),
      .N_RAMP(N_RAMP),
      .N_HOLD(N_HOLD),
      .N_CAL (N_CAL)
  ) control (.*);

  always #HALF_PERIOD clk = ~clk;

  // OUTPUT WATCH
  logic [29:0] outputs;
  bit          checking = 1'b0;
  int          unknown_bits = 0;
  int          edges = 0;
  int          code_valid_pulses = 0;
  int          idle_clocks = 0;

  assign outputs = {phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid, code1, code0};

  function automatic int count_unknown(input logic [29:0] value);
    int count = 0;
    for (int index = 0; index < 30; index++) if ($isunknown(value[index])) count++;
    return count;
  endfunction

  always @(clk) begin
    if (checking) begin
      int count;
      count = count_unknown(outputs);
      edges++;
      if (count != 0 && unknown_bits < REPORT_LIMIT)
        $display("%0.3f ns: %0d unknown output bits in %b", $realtime, count, outputs);
      unknown_bits += count;
    end
  end

  always @(posedge code_valid) code_valid_pulses++;
  always @(posedge clk) if (phi_idle === 1'b1) idle_clocks++;

  // COMPARATORS
  // The even column flips early in the ramp and the odd one late, so both counters run.
  int ramp_clock = 0;
  always @(posedge clk) begin
    ramp_clock = phi_ramp && !phi_rst ? ramp_clock + 1 : 0;
    #1.0;
    cmp[0] = !(ramp_clock > 1000);
    cmp[1] = !(ramp_clock > 3000);
  end

  // ENABLE
  // With +enable=0 the input is low from time zero and stays low, so that the sequencer runs
  // one frame and then idles. The run then ends in idle.

  // RESET AND RUN
  // rst_n is low from time zero, as from a power-on reset. A reset asserted over clocked
  // unknown state would hide a missing reset, because Icarus takes the else branch of an
  // unknown reset condition and a register can then load a known value by chance.
  int run_clocks;

  initial begin
    if (!$value$plusargs("acq=%d", acq)) $fatal(1, "no +acq=0 or +acq=1 given");
    if (!$value$plusargs("enable=%d", enable)) $fatal(1, "no +enable=0 or +enable=1 given");
    run_clocks = 2 * FRAME + (acq ? FIRST_ACQUISITION - N_CAL : 0);

    repeat (SETTLE_CLOCKS) @(posedge clk);
    checking = 1'b1;
    repeat (RESET_CLOCKS - SETTLE_CLOCKS) @(posedge clk);
    #1.3;
    rst_n = 1'b1;
    repeat (run_clocks) @(posedge clk);
    @(negedge clk);

    $display("acq %0d enable %0d: %0d clock edges checked, %0d code_valid pulses, %0d idle clocks",
             acq, enable, edges, code_valid_pulses, idle_clocks);
    $display("unknown output bits: %0d", unknown_bits);
    $display("reset test complete");
    $finish;
  end

endmodule
