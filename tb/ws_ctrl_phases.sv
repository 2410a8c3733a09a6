// Phase edges of ws_ctrl after a power-on with acq high, printed for the acquisition bench.
`timescale 1ns / 100fs
module ws_ctrl_phases;

  localparam realtime HALF_PERIOD = 2.7778;  // 5.5556 ns, as tclk in the benches
  localparam int      FRAMES = 17;           // seven acquisition frames and ten normal ones

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        acq = 1'b1;
  logic        enable = 1'b1;
  logic [1:0]  cmp = 2'b11;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid;
  logic [11:0] code0, code1;

  ws_ctrl control (.*);

  always #HALF_PERIOD clk = ~clk;

  // POWER-ON
  // acq is tied to the power-on reset, so it falls as rst_n rises.
  initial begin
    repeat (10) @(posedge clk);
    #1;
    rst_n = 1'b1;
    acq   = 1'b0;
  end

  // EDGES
  always @(phi_rst or phi_ramp or phi_smp or phi_cal)
    if (rst_n) $display("%0.4f %b %b %b %b", $realtime, phi_rst, phi_ramp, phi_smp, phi_cal);

  int frames = 0;
  always @(posedge phi_rst) begin
    frames++;
    if (frames > FRAMES) $finish(0);
  end

endmodule
