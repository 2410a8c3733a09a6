// Conversion control around the real-number ramp generator and its two columns.
`timescale 1ns / 1ps
module ws_model_tb;

  localparam realtime HALF_PERIOD = 2.77778;  // 180 MHz

  // SETTINGS
  real   load = 1.0;
  real   bright = 0.0;
  real   vin0_level = 1.30;
  real   vin1_level = 1.25;
  real   target_step = 0.0;                  // V, added to VTGT half way down one ramp
  int    step_frame = -1;
  int    frames = 24;
  int    acq_at_reset = 1;
  string ends_path = "ramp_ends.txt";
  string codes_path = "codes.txt";
  string ramp_path = "";
  int    idle_frame = -1;                    // enable falls in the calibration of this frame
  real   idle_ms = 10.0;
  string idle_path = "idle.txt";

  initial begin
    void'($value$plusargs("load=%f", load));
    void'($value$plusargs("bright=%f", bright));
    void'($value$plusargs("vin0=%f", vin0_level));
    void'($value$plusargs("vin1=%f", vin1_level));
    void'($value$plusargs("target_step=%f", target_step));
    void'($value$plusargs("step_frame=%d", step_frame));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("acq=%d", acq_at_reset));
    void'($value$plusargs("ends=%s", ends_path));
    void'($value$plusargs("codes=%s", codes_path));
    void'($value$plusargs("ramp=%s", ramp_path));
    void'($value$plusargs("idle_frame=%d", idle_frame));
    void'($value$plusargs("idle_ms=%f", idle_ms));
    void'($value$plusargs("idle=%s", idle_path));
  end

  // LOGIC
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        acq = 1'b1;
  logic        enable = 1'b1;
  logic [1:0]  cmp;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid;
  logic [11:0] code0, code1;

  ws_ctrl control (.*);

  // The clock stops while the sequencer idles, since nothing in ws_ctrl moves there, to keep a
  // long idle short in Icarus. It starts again before enable rises.
  bit clock_on = 1'b1;
  always begin
    #HALF_PERIOD;
    if (clock_on) clk = ~clk;
  end

  // POWER-ON
  // acq is tied to the power-on reset and falls as rst_n rises.
  initial begin
    acq = acq_at_reset != 0;
    repeat (10) @(posedge clk);
    #1;
    rst_n = 1'b1;
    acq   = 1'b0;
  end

  // ANALOG
  real vtop = 1.4;
  real vtgt = 0.4;
  real ramp;
  real vctrl;
  real vin0;
  real vin1;

  initial begin
    #0;
    vin0 = vin0_level;
    vin1 = vin1_level;
  end

  ws_rampgen_model core (
      .phi_rst (phi_rst),
      .phi_ramp(phi_ramp),
      .phi_smp (phi_smp),
      .phi_cal (phi_cal),
      .phi_idle(phi_idle),
      .vtop    (vtop),
      .vtgt    (vtgt),
      .load    (load),
      .bright  (bright),
      .ramp    (ramp),
      .vctrl   (vctrl)
  );

  ws_comp_model column0 (.ramp(ramp), .vin(vin0), .out(cmp[0]));
  ws_comp_model column1 (.ramp(ramp), .vin(vin1), .out(cmp[1]));

  // RECORDS
  // A ramp end is the held RAMP as calibration starts, one line a frame:
  // frame, calibration clocks of that frame, error (mV) and VCTRL (V).
  int ends_file;
  int codes_file;
  int ramp_file = 0;
  int frame = 0;
  int cal_clocks = 0;

  initial begin
    ends_file = $fopen(ends_path, "w");
    codes_file = $fopen(codes_path, "w");
    if (ends_file == 0 || codes_file == 0) $fatal(1, "cannot open the record files");
  end

  always @(posedge clk) if (phi_cal) cal_clocks++;

  real held;
  real held_vctrl;
  bit  calibrating = 1'b0;
  always @(posedge phi_cal) begin
    held = ramp;
    held_vctrl = vctrl;
    calibrating = 1'b1;
  end

  always @(negedge phi_cal) if (calibrating) begin
    calibrating = 1'b0;
    $fwrite(ends_file, "%0d %0d %.6f %.6f\n", frame, cal_clocks, 1000.0 * (held - vtgt),
            held_vctrl);
    cal_clocks = 0;
    frame++;
    if (frame == frames) begin
      $fclose(ends_file);
      $fclose(codes_file);
      if (ramp_file != 0) $fclose(ramp_file);
      $display("model frames = %0d", frame);
      $finish(0);
    end
  end

  always @(posedge clk)
    if (code_valid) $fwrite(codes_file, "%0d %h %h\n", frame, code0, code1);

  // RAMP OF THE LAST FRAME
  // RAMP at every clock edge at which the counters of the last ramp count, for the code widths.
  initial begin
    #0;
    if (ramp_path != "") begin
      ramp_file = $fopen(ramp_path, "w");
      if (ramp_file == 0) $fatal(1, "cannot open %s", ramp_path);
    end
  end

  always @(posedge clk)
    if (ramp_file != 0 && frame == frames - 1 && control.counting && !control.ramp_end)
      $fwrite(ramp_file, "%.4f %.9f\n", $realtime, ramp);

  // IDLE
  // enable falls during one calibration phase and rises idle_ms after the sequencer idles.
  // The record holds VCTRL as idle starts and as enable rises, and its change in mV.
  real idle_start_vctrl;
  always @(posedge phi_cal) if (frame == idle_frame) enable = 1'b0;

  always @(posedge phi_idle) begin
    int idle_file;
    idle_start_vctrl = vctrl;
    clock_on = 1'b0;
    #(idle_ms * 1.0e6);
    clock_on = 1'b1;
    idle_file = $fopen(idle_path, "w");
    if (idle_file == 0) $fatal(1, "cannot open %s", idle_path);
    $fwrite(idle_file, "%.9f %.9f %.6f\n", idle_start_vctrl, vctrl,
            1000.0 * (vctrl - idle_start_vctrl));
    $fclose(idle_file);
    enable = 1'b1;
  end

  // TARGET STEP
  always @(negedge phi_rst)
    if (frame == step_frame) begin
      #((4 + 2048) * 2.0 * HALF_PERIOD);
      vtgt = vtgt + target_step;
    end

endmodule
