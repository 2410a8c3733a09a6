// Real-number model of one comparator column: high while RAMP is above the column input.
`timescale 1ns / 1ps
module ws_comp_model #(
    parameter real STEP = 5.55556   // ns, the ramp model's step
) (
    input  real  ramp,
    input  real  vin,
    output logic out
);

  // BLOCK TABLE
  ws_table trip_delay ();            // delay (ns) against input level and falling slope (V/s)

  string folder;
  initial begin
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "no +tables=FOLDER");
    trip_delay.load({folder, "/model_comp.txt"});
  end

  // CROSSINGS
  // The crossing time is interpolated inside the model step, and the output moves after the
  // delay that the block run gave at that level and slope. RAMP rests for thousands of clocks
  // in hold and calibration, so a change that comes more than a step after the one before is
  // a jump at its own time: a line through the rest would put the reset's crossing far in the
  // past. Jumps and the rising edge after reset take the delay of the calibrated slope, which
  // nothing downstream times.
  localparam real CALIBRATED_SLOPE = 1.0 / 22.756e-6;  // V/s, 1 V in 4096 clocks

  real     last_ramp = 0.0;
  realtime last_time = 0.0;
  initial out = 1'b0;

  always @(ramp) begin
    real     slope;
    realtime crossing;
    if ((last_ramp > vin) != (ramp > vin)) begin
      slope = CALIBRATED_SLOPE;
      crossing = $realtime;
      if ($realtime > last_time && $realtime - last_time < 1.01 * STEP) begin
        slope = (last_ramp - ramp) / (($realtime - last_time) * 1.0e-9);
        crossing = last_time + ($realtime - last_time) * (last_ramp - vin) / (last_ramp - ramp);
      end
      if (slope <= 0.0) slope = CALIBRATED_SLOPE;
      out <= #(crossing + trip_delay.at(vin, slope) - $realtime) ramp > vin;
    end
    last_ramp = ramp;
    last_time = $realtime;
  end

endmodule
