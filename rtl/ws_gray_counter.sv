// Twelve-bit Gray-code column counter that steps from its stored bits alone.
module ws_gray_counter #(
    parameter bit INV = 1'b0  // 0: even column, from 12'h000; 1: odd column, the complement
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    output logic [11:0] state
);

  localparam logic [11:0] MASK = {12{INV}};
  localparam logic [11:0] FULL = 12'h800;  // Gray code of 4095

  logic [11:0] gray;
  logic [11:0] gray_next;
  logic        parity;

  // STEP IN THE EVEN CODE
  // The odd state is the bitwise complement of the even one, so the bit that changes
  // changes in opposite directions in the two columns.
  assign gray   = state ^ MASK;
  assign parity = ^gray;

  always_comb begin
    if (!parity) gray_next = {gray[11:1], ~gray[0]};
    else gray_next = step_odd_parity(gray);
  end

  function automatic logic [11:0] step_odd_parity(input logic [11:0] code);
    logic [11:0] result;
    logic        found;
    result = code;
    found  = 1'b0;
    for (int bit_index = 0; bit_index < 11; bit_index++) begin
      if (!found && code[bit_index]) begin
        result[bit_index+1] = ~code[bit_index+1];
        found = 1'b1;
      end
    end
    if (!found) result[11] = ~code[11];
    return result;
  endfunction

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= MASK;
    else if (clear) state <= MASK;
    else if (enable && gray != FULL) state <= gray_next ^ MASK;
  end

endmodule
