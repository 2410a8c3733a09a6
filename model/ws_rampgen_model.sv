// Real-number model of the ramp generator core and its calibration loop.
`timescale 1ns / 1ps
module ws_rampgen_model #(
    parameter real STEP = 5.55556,  // ns, one step a clock of 180 MHz
    parameter int  IDLE_CLOCKS = 64  // clocks a step in idle, less than the wake phase
) (
    input  logic phi_rst,
    input  logic phi_ramp,
    input  logic phi_smp,
    input  logic phi_cal,
    input  logic phi_idle = 1'b0,
    input  real  vtop,
    input  real  vtgt,
    input  real  load,               // C_L = 20 pF x load
    input  real  bright,             // fraction of the bank at the bright level
    output real  ramp,
    output real  vctrl
);

  // BLOCK TABLES
  ws_table ramp_current ();          // I_R (A) against VCTRL and RAMP, sink and V-to-I
  ws_table cap_dark ();              // C_TOT (F) against RAMP, dark bank, at the run's load
  ws_table cap_bright ();            // the same, bright bank
  ws_table cap_vctrl ();             // C_CAL node (F) against VCTRL
  ws_table ota_current ();           // OTA output (A) against OUT and INN - INP
  ws_table switch_charge ();         // charge onto C_CAL (C) a phase, against VCTRL
  ws_table ramp_start ();            // RAMP drop beyond I_R / C_TOT (V) against time from S_RST opening (s)
  ws_table vctrl_leak ();            // current onto C_CAL (A) with S_CAL open, against VCTRL

  real top_step;                     // RAMP at the end of reset less VTOP
  real end_step;                     // held RAMP less the ramp end and the input share
  real c_inn;                        // OTA input gate joined to RAMP in hold (F)
  real table_load;                   // load of the capacitance run
  real vdda;
  real ota_tau;                      // lag of the OTA's mirror half (s)
  real ota_fast;                     // share of the OTA current that does not lag

  string folder;

  task automatic read_scalars(input string path);
    int             file;
    logic [8*15:1]  name;
    real            value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%s %f", name, value) == 2) begin
      case (name)
        "top_step":   top_step = value;
        "end_step":   end_step = value;
        "c_inn":      c_inn = value;
        "table_load": table_load = value;
        "vdda":       vdda = value;
        "ota_tau":    ota_tau = value;
        "ota_fast":   ota_fast = value;
        default:      $fatal(1, "unknown scalar %s in %s", name, path);
      endcase
    end
    $fclose(file);
  endtask

  initial begin
    top_step   = 1.0e9;
    end_step   = 1.0e9;
    c_inn      = -1.0;
    table_load = -1.0;
    vdda       = -1.0;
    ota_tau    = -1.0;
    ota_fast   = 2.0;
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "no +tables=FOLDER");
    ramp_current.load({folder, "/model_current.txt"});
    cap_dark.load({folder, "/model_cap_dark.txt"});
    cap_bright.load({folder, "/model_cap_bright.txt"});
    cap_vctrl.load({folder, "/model_cap_vctrl.txt"});
    ota_current.load({folder, "/model_ota.txt"});
    switch_charge.load({folder, "/model_charge.txt"});
    ramp_start.load({folder, "/model_start.txt"});
    vctrl_leak.load({folder, "/model_leak.txt"});
    read_scalars({folder, "/model_scalars.txt"});
    if (top_step > 1.0 || end_step > 1.0 || c_inn < 0.0 || table_load < 0.0 || vdda < 0.0
        || ota_tau <= 0.0 || ota_fast > 1.0)
      $fatal(1, "model_scalars.txt misses a value");
  end

  // EQUATIONS
  function automatic real c_tot(input real level);
    return (1.0 - bright) * cap_dark.at(level) + bright * cap_bright.at(level)
         + 20.0e-12 * (load - table_load);
  endfunction

  function automatic real i_ramp(input real control, input real level);
    return ramp_current.at(control, level);
  endfunction

  function automatic real i_ota(input real held, input real output_level);
    return ota_current.at(output_level, held - vtgt);
  endfunction

  // OTA LAG
  // The output transistor's half of the current follows the input at once, the mirror's half
  // through the mirror node's pole: I_OTA = f I_DC + (1 - f) I_SLOW, with
  // dI_SLOW/dt = (I_DC - I_SLOW) / tau. Outside S_SMP the input is parked at VTGT.
  real i_slow = 0.0;

  function automatic real ota_input();
    return phi_smp ? ramp : vtgt;
  endfunction

  // STATE
  // C_CAL starts discharged, with VCTRL at VDDA and the V-to-I branch off, unless a run
  // starts it elsewhere (+vctrl_start=V).
  real vctrl_start;
  initial begin
    ramp  = 0.0;
    #0;
    vctrl = vdda;
    if ($value$plusargs("vctrl_start=%f", vctrl_start)) vctrl = vctrl_start;
  end

  // PHASE EDGES
  // Reset end: S_RST lets go of RAMP with its own charge. Hold: the OTA input, parked at VTGT,
  // shares its charge with RAMP. Calibration end: S_CAL leaves its charge on C_CAL.
  always @(negedge phi_rst) ramp = vtop + top_step;

  always @(posedge phi_smp)
    ramp = (c_tot(ramp) * ramp + c_inn * vtgt) / (c_tot(ramp) + c_inn) + end_step;

  always @(negedge phi_cal) vctrl = vctrl + switch_charge.at(vctrl) / cap_vctrl.at(vctrl);

  // INTEGRATION
  // The step is offset by half a step from the clock so that no phase edge falls on it, and a
  // phase that lasts N clocks gets exactly N steps. The sink is on RAMP through reset, so the
  // ramp falls from the moment S_RST opens, and RAMP also follows the start table of the
  // block run from then on. In idle the model steps IDLE_CLOCKS clocks at a time. Only the
  // leakage moves VCTRL there, and the last long step ends inside the wake phase.
  real dt;
  real ramp_time;
  real i_dc;
  int  clocks;
  initial begin
    ramp_time = 0.0;
    #(STEP / 2.0);
    forever begin
      clocks = phi_idle === 1'b1 ? IDLE_CLOCKS : 1;
      dt = clocks * STEP * 1.0e-9;
      if (phi_rst) ramp = vtop;
      else if (phi_ramp) begin
        ramp = ramp - i_ramp(vctrl, ramp) / c_tot(ramp) * dt
             + ramp_start.at(ramp_time + dt) - ramp_start.at(ramp_time);
        ramp_time = ramp_time + dt;
      end
      if (!phi_ramp || phi_rst) ramp_time = 0.0;
      i_dc = i_ota(ota_input(), vctrl);
      i_slow = i_slow + (i_dc - i_slow) * (1.0 - $exp(-dt / ota_tau));
      if (phi_cal)
        vctrl = vctrl + (ota_fast * i_dc + (1.0 - ota_fast) * i_slow) / cap_vctrl.at(vctrl) * dt;
      else
        vctrl = vctrl + vctrl_leak.at(vctrl) / cap_vctrl.at(vctrl) * dt;
      repeat (clocks) #(STEP);
    end
  end

endmodule
