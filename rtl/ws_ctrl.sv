// Conversion control: sequencer, comparator synchronisers and the two column counters.
module ws_ctrl #(
    parameter int N_RST  = 256,
    parameter int N_GAP  = 4,
    parameter int N_RAMP = 4096,
    parameter int N_HOLD = 8,
    parameter int N_CAL  = 256,
    parameter int N_WAKE = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        acq,
    input  logic        enable = 1'b1,  // low: idle after this frame
    input  logic [1:0]  cmp,
    output logic        phi_rst,
    output logic        phi_ramp,
    output logic        phi_smp,
    output logic        phi_cal,
    output logic        phi_idle,    // OTA and comparators off
    output logic [11:0] code0,       // even column, raw Gray
    output logic [11:0] code1,       // odd column, raw Gray
    output logic        code_valid
);

  // RESET SYNCHRONISER
  logic [1:0] reset_chain;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_chain <= '0;
    else reset_chain <= {reset_chain[0], 1'b1};
  end
  assign rst_sync_n = reset_chain[1];

  // ACQ HISTORY
  // acq is tied to the power-on reset and falls as rst_n rises, so it is sampled on every
  // clock, in reset too, and the sequencer looks back four clocks when it leaves reset.
  // The clock must run for four cycles while rst_n is low.
  logic [3:0] acq_history;

  always_ff @(posedge clk) acq_history <= {acq_history[2:0], acq};

  // ENABLE SYNCHRONISER
  logic enable_sync;

  ws_sync #(.WIDTH(1)) enable_synchroniser (
      .clk     (clk),
      .rst_n   (rst_sync_n),
      .async_in(enable),
      .sync_out(enable_sync)
  );

  // SEQUENCER
  logic ramp_start;
  logic ramp_end;

  ws_seq #(
      .N_RST (N_RST),
      .N_GAP (N_GAP),
      .N_RAMP(N_RAMP),
      .N_HOLD(N_HOLD),
      .N_CAL (N_CAL),
      .N_WAKE(N_WAKE)
  ) sequencer (
      .clk       (clk),
      .rst_n     (rst_sync_n),
      .acquire   (|acq_history),
      .enable    (enable_sync),
      .phi_rst   (phi_rst),
      .phi_ramp  (phi_ramp),
      .phi_smp   (phi_smp),
      .phi_cal   (phi_cal),
      .phi_idle  (phi_idle),
      .ramp_start(ramp_start),
      .ramp_end  (ramp_end)
  );

  // COMPARATOR INPUTS
  logic [1:0] cmp_sync;
  logic [1:0] flipped;
  logic       counting;

  ws_sync #(.WIDTH(2)) comparator_sync (
      .clk     (clk),
      .rst_n   (rst_sync_n),
      .async_in(cmp),
      .sync_out(cmp_sync)
  );

  // A column stops at its first flip and ignores any later chatter of its comparator.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      counting <= 1'b0;
      flipped  <= '0;
    end else if (ramp_start) begin
      counting <= 1'b1;
      flipped  <= '0;
    end else if (counting) begin
      flipped <= flipped | ~cmp_sync;
      if (ramp_end) counting <= 1'b0;
    end
  end

  // COLUMN COUNTERS
  logic [11:0] count0;
  logic [11:0] count1;
  logic [1:0]  count_enable;

  assign count_enable = {2{counting && !ramp_end}} & cmp_sync & ~flipped;

  ws_gray_counter #(.INV(1'b0)) counter_even (
      .clk   (clk),
      .rst_n (rst_sync_n),
      .clear (ramp_start),
      .enable(count_enable[0]),
      .state (count0)
  );

  ws_gray_counter #(.INV(1'b1)) counter_odd (
      .clk   (clk),
      .rst_n (rst_sync_n),
      .clear (ramp_start),
      .enable(count_enable[1]),
      .state (count1)
  );

  // CODE REGISTERS
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code0      <= 12'h000;
      code1      <= 12'hFFF;
      code_valid <= 1'b0;
    end else begin
      code_valid <= ramp_end;
      if (ramp_end) begin
        code0 <= count0;
        code1 <= count1;
      end
    end
  end

endmodule
