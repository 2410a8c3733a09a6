// ws_ctrl with its 180 MHz clock and one input and one output vector, for co-simulation under ngspice.
`timescale 1ns / 100fs
module ws_ctrl_cosim (
    input  logic [4:0]  pins_in,   // rst_n acq enable cmp1 cmp0
    output logic [29:0] pins_out   // phi_rst phi_ramp phi_smp phi_cal phi_idle code_valid code1 code0
);

  // CLOCK
  // The clock feeds the logic alone, so it is made here: an analog clock source would
  // hold the transient to a few picoseconds at every edge for no analog node.
  localparam realtime HALF_PERIOD = 2.7778;  // 5.5556 ns, as tclk in the benches
  logic clk = 1'b0;

  always #HALF_PERIOD clk = ~clk;

  logic [11:0] code0;
  logic [11:0] code1;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid;

  ws_ctrl control (
      .clk       (clk),
      .rst_n     (pins_in[4]),
      .acq       (pins_in[3]),
      .enable    (pins_in[2]),
      .cmp       (pins_in[1:0]),
      .phi_rst   (phi_rst),
      .phi_ramp  (phi_ramp),
      .phi_smp   (phi_smp),
      .phi_cal   (phi_cal),
      .phi_idle  (phi_idle),
      .code0     (code0),
      .code1     (code1),
      .code_valid(code_valid)
  );

  assign pins_out = {phi_rst, phi_ramp, phi_smp, phi_cal, phi_idle, code_valid, code1, code0};

endmodule
