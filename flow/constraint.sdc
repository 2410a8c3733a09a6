# CLOCK
set period 5.5556
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
# The flow repairs against the same 5% derate that the slack check applies afterwards.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set inputs [get_ports {rst_n acq enable cmp[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# ASYNCHRONOUS INPUTS
# rst_n, acq, enable and cmp[1:0] change with no relation to clk. Each enters a register
# chain that resolves it (reset_chain, acq_history, enable_synchroniser, comparator_sync), so
# only the wire to the first stage is bounded, to one period, with no hold or removal check.
set_input_delay 0.0 -clock clk $inputs
set_max_delay $period -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# PHASE OUTPUTS
# The phases go unclocked to the input inverters of ws_switch and ws_idle, which run on VDDA
# and take a high level within 0.18 V of it, so no level shifter sits between. Allowing 2 ns
# for the wire and those inverters keeps each edge within the clock that launched it.
set phases [get_ports {phi_rst phi_ramp phi_smp phi_cal phi_idle}]
set_output_delay -max 2.0 -clock clk $phases
set_output_delay -min 0.0 -clock clk $phases

# CODE OUTPUTS
# The column readout registers the codes on the same clk. Its wire and setup get 2 ns, and
# its hold time is taken as zero.
set codes [get_ports {code0[*] code1[*] code_valid}]
set_output_delay -max 2.0 -clock clk $codes
set_output_delay -min 0.0 -clock clk $codes
