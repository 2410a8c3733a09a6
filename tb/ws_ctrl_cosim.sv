// ws_ctrl with one input and one output vector, for co-simulation under ngspice.
`timescale 1ns / 1ps
module ws_ctrl_cosim (
    input  logic [4:0]  pins_in,   // clk rst_n acq cmp1 cmp0
    output logic [28:0] pins_out   // phi_rst phi_ramp phi_smp phi_cal code_valid code1 code0
);

  logic [11:0] code0;
  logic [11:0] code1;
  logic        phi_rst, phi_ramp, phi_smp, phi_cal, code_valid;

  ws_ctrl control (
      .clk       (pins_in[4]),
      .rst_n     (pins_in[3]),
      .acq       (pins_in[2]),
      .cmp       (pins_in[1:0]),
      .phi_rst   (phi_rst),
      .phi_ramp  (phi_ramp),
      .phi_smp   (phi_smp),
      .phi_cal   (phi_cal),
      .code0     (code0),
      .code1     (code1),
      .code_valid(code_valid)
  );

  assign pins_out = {phi_rst, phi_ramp, phi_smp, phi_cal, code_valid, code1, code0};

endmodule
