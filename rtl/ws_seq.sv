// Frame sequencer: reset, ramp, hold and calibration phases with the acquisition schedule and idle.
module ws_seq #(
    parameter int N_RST  = 256,
    parameter int N_GAP  = 4,
    parameter int N_RAMP = 4096,
    parameter int N_HOLD = 8,
    parameter int N_CAL  = 256,
    parameter int N_WAKE = 256,
    parameter int N_ACQ  = 7,
    // acquisition phases, the first in the lowest bits, each at most 1.8 times shorter than
    // the one before
    parameter logic [7*14-1:0] ACQ_LEN = {14'd389, 14'd699, 14'd1258, 14'd2264, 14'd4075,
                                          14'd7334, 14'd13200}
) (
    input  logic clk,
    input  logic rst_n,
    input  logic acquire,     // sampled on the first clock after reset
    input  logic enable,      // synchronised; sampled at the end of each frame
    output logic phi_rst,
    output logic phi_ramp,
    output logic phi_smp,
    output logic phi_cal,
    output logic phi_idle,    // OTA and comparators off
    output logic ramp_start,  // one clock before the first ramp clock
    output logic ramp_end     // one clock after the last ramp clock
);

  typedef enum logic [3:0] {
    START,
    RESET,
    GAP_RESET,
    RAMP,
    GAP_RAMP,
    HOLD,
    CAL,
    GAP_CAL,
    IDLE,
    WAKE
  } phase_t;

  phase_t      phase;
  logic [13:0] timer;
  logic [2:0]  acq_index;
  logic        acq_active;

  // CALIBRATION LENGTH OF THIS FRAME
  logic [13:0] cal_length;
  always_comb begin
    cal_length = 14'(N_CAL);
    for (int index = 0; index < N_ACQ; index++)
      if (acq_active && acq_index == 3'(index)) cal_length = ACQ_LEN[14*index+:14];
  end

  // PHASE STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= START;
      timer      <= '0;
      acq_index  <= '0;
      acq_active <= 1'b0;
    end else begin
      if (timer != 0) timer <= timer - 1'b1;
      unique case (phase)
        START: begin
          acq_active <= acquire;
          phase      <= RESET;
          timer      <= 14'(N_RST - 1);
        end
        RESET:
        if (timer == 0) begin
          phase <= GAP_RESET;
          timer <= 14'(N_GAP - 1);
        end
        GAP_RESET:
        if (timer == 0) begin
          phase <= RAMP;
          timer <= 14'(N_RAMP - 1);
        end
        RAMP:
        if (timer == 0) begin
          phase <= GAP_RAMP;
          timer <= 14'(N_GAP - 1);
        end
        GAP_RAMP:
        if (timer == 0) begin
          phase <= HOLD;
          timer <= 14'(N_HOLD - 1);
        end
        HOLD:
        if (timer == 0) begin
          phase <= CAL;
          timer <= cal_length - 1'b1;
        end
        CAL:
        if (timer == 0) begin
          phase <= GAP_CAL;
          timer <= 14'(N_GAP - 1);
          if (acq_active) begin
            if (acq_index == 3'(N_ACQ - 1)) acq_active <= 1'b0;
            else acq_index <= acq_index + 1'b1;
          end
        end
        GAP_CAL:
        if (timer == 0) begin
          if (enable) begin
            phase <= RESET;
            timer <= 14'(N_RST - 1);
          end else begin
            phase <= IDLE;
          end
        end

        // An idle keeps the acquisition schedule where it was, and frames resume on the
        // held lock. The wake phase holds the reset levels while the OTA and the
        // comparators come back, ahead of a reset of the usual length.
        IDLE:
        if (enable) begin
          phase <= WAKE;
          timer <= 14'(N_WAKE - 1);
        end
        WAKE:
        if (timer == 0) begin
          phase <= RESET;
          timer <= 14'(N_RST - 1);
        end
        default: phase <= START;
      endcase
    end
  end

  // PHASE OUTPUTS
  // phi_ramp joins the sink to RAMP from the start of reset, so that the sink current runs
  // through S_RST and the ramp starts at full slope when S_RST opens; counting starts after
  // the gap, clear of that edge. The OTA input stays on RAMP through the gap after
  // calibration, so that it is still at rest while S_CAL opens. Idle and wake hold RAMP at
  // VTOP with the sink steered into VDDA, as between frames, and S_PARK keeps OTA_OUT on
  // VCTRL with S_CAL open.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi_rst  <= 1'b0;
      phi_ramp <= 1'b0;
      phi_smp  <= 1'b0;
      phi_cal  <= 1'b0;
      phi_idle <= 1'b0;
    end else begin
      phi_rst  <= phase == RESET || phase == IDLE || phase == WAKE;
      phi_ramp <= phase == RESET || phase == GAP_RESET || phase == RAMP;
      phi_smp  <= phase == HOLD || phase == CAL || phase == GAP_CAL;
      phi_cal  <= phase == CAL;
      phi_idle <= phase == IDLE;
    end
  end

  assign ramp_start = phase == GAP_RESET && timer == 0;
  assign ramp_end   = phase == GAP_RAMP && timer == 14'(N_GAP - 1);

endmodule
