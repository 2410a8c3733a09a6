# ws_ctrl through the stock flow

ws_ctrl is taken from RTL to a routed block by the kit's stock OpenROAD-flow-scripts
(platform sky130hd) in one script, `benches/flow.py`, with `flow/config.mk` and
`flow/constraint.sdc`. The script then times the routed block in `flow/sta.tcl`, one
corner to an openroad session, and prints the worst setup slack, the worst hold slack and the
routing violations. signoff runs it as the bench `flow`, in its own run folder, and
`make flow` runs it in `build/flow`. ORFS writes its logs, objects, reports and results under
that folder and nothing in `$FLOW_HOME`. The folder is emptied at the start of each run, so a
run always starts from the RTL. The flow uses one core (NUM_CORES=1).

## Floorplan

The block is small (92 flip-flops, about 530 cells) and has no macros, so the floorplan is
the flow's own square from a utilization.

| setting | value |
|---|---|
| CORE_UTILIZATION | 45% (46% after synthesis, 53% routed, with taps, port buffers, tree and repair) |
| aspect ratio, core margin | 1, 2 um |
| die | 106.75 x 106.75 um |
| PLACE_DENSITY | 0.60 |
| port buffers | buf_2 |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.1 ns |
| CORNERS | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) |

A few choices depart from the defaults:

- The RTL is read by the slang frontend, because Yosys's built-in reader stops at the
  `return` inside the Gray counter's step function.
- Left to itself, buffer_ports puts the clock delay buffer clkdlybuf4s15_1 on every port, so
  the port buffers are named as buf_2.
- Both kit corners are given to the flow, so that repair sees slow setup and fast hold at
  once. The kit has no fast view at 1.98 V, so the fast corner is 30 mV under the top of the
  supply range and 40 C under the bottom of the temperature range.
- conb_1 gets one site of padding on each side at every legalisation. Next to some cells it
  breaks npc.2 in the GDS, which this bench does not stream or check.

## Constraints

The clock is clk at 5.5556 ns (180 MHz), with 0.10 ns of setup and 0.05 ns of hold
uncertainty. The SDC carries the 5% derate (early 0.95, late 1.05) so that the flow repairs
against the timing that is checked afterwards.

| ports | constraint | reason |
|---|---|---|
| rst_n, acq, cmp[1:0] | input delay 0, max delay 5.5556 ns without clock latency, no hold check | asynchronous, each resolved by a register chain (reset_chain, acq_history, comparator_sync) |
| phi_rst, phi_ramp, phi_smp, phi_cal | output delay 2.0 ns max, 0 min | unclocked at the switch drivers, 2 ns for the level shifter and wire keeps each edge in the clock that launched it |
| code0, code1, code_valid | output delay 2.0 ns max, 0 min | registered by the column readout on clk, 2 ns for its wire and setup, its hold taken as zero |
| inputs, outputs | buf_2 drive, 20 fF load | |

The output delays are plain delays against clk. Budgets counted from the mean clock arrival at
the registers are not used, so the flow needs no second reading of the SDC after the tree is
built.

## Timing check

`flow/sta.tcl` loads 6_final.odb with one corner's Liberty and reads the committed SDC. It
extracts the parasitics with OpenRCX, from the kit's largest-RC rules at the slow corner and
its smallest at the fast one, and reads them back as SPEF. It then sets the 5% derate again,
clocks propagated, and reports the worst setup and hold slack. Recovery and removal checks on
the reset network are counted with setup and hold. The figures are the worst of the two
corners. The script fails if check_setup finds an unconstrained endpoint, an input without a
delay or a register without a clock.

The violation count is the detailed router's last count (its log, checked against its DRC
report) plus every signal net of two or more pins that carries no wire. A missing log or
report, or one with no count, fails the run.

## Results

Routed layout with OpenRCX parasitics, from `signoff sim signoff/whiteslope.toml flow
--corner tt` on commit c7bb849. `make flow` printed the same figures on the same flow settings.

| figure | slow | fast | row limit | result |
|---|---|---|---|---|
| worst setup slack | 0.161 ns | 2.755 ns | at least 0 | 0.161 ns |
| worst hold slack | 0.358 ns | 0.136 ns | at least 0 | 0.136 ns |
| detailed-route violations | | | | 0 |
| unrouted nets | | | | 0 |
| violations (flow.violations) | | | at most 0 | 0 |

The worst setup path is the odd column's Gray counter step, from state[7] to state[6] at the
slow corner. The worst hold check is the removal of the synchronised reset at a comparator
synchroniser at the fast corner.

The run took 3.1 minutes of one core, almost all of it in global routing (48 s, with its
timing repair) and detailed routing (90 s). The timing of both corners takes a few seconds.

## Reset test

The bench `reset` (`benches/reset.py`, `tb/ws_ctrl_reset.sv`) compiles rtl/ with Icarus and
runs the test twice, with acq held at 0 and at 1. rst_n is low from time zero for 180 clocks
(1 us) and then released between clock edges. From the fourth clock of reset to the end, every
output bit that is X or Z at either edge of a clock is counted. Each run lasts two frames
after the release, and with acq high the first frame carries the 13200-clock acquisition
phase. A run fails if Icarus fails or the test does not reach its end. On commit c7bb849,
`signoff sim signoff/whiteslope.toml reset --corner tt` printed `unknown_outputs = 0`.
`tests/test_reset.py` runs it on copies of the RTL with the reset of code_valid or phi_cal
removed, and each gives 716 unknown bits over the two runs.

## Logic bench around the model

The bench `logic` (`benches/logic.py`, `tb/ws_ctrl_logic_tb.sv`) makes the model's tables from
block runs at the typical corner, then runs ws_ctrl in Icarus with ws_rampgen_model and two
ws_comp_model columns, and prints the number of failed checks. The run starts from a power-on
with acq high and a discharged C_CAL. Codes are checked in every frame. The other checks begin
once the lock has settled, with the ramp end within 8 mV of VTGT and within 0.03 mV of the frame
before, which must happen within 16 calibration phases. The bench checks the following:

- Every code of both columns equals the count that the frame's own RAMP record gives. The
  comparator falls at the crossing, interpolated as the column model does, plus the model's
  tabulated delay, and the synchroniser adds two clocks, so the count is
  floor((t_fall - t_first) / T) + 3, held to 0 to 4095, where t_first is the first counting
  clock. The match must be exact. A fall within 2 ps of a clock edge may be one count off,
  because the delay is rounded to the 1 ps time step.
- The odd count and code are the complement of the even ones at every clock while both columns
  have the same input, from power-on through the first three locked frames (1.30 V, then 0.30 V).
- In each column, the code at 0.50 V less the code at 1.30 V lies between 3211.46 and 3342.54.
- After power-on the calibration phases are 13200, 7334, 4075, 2264, 1258, 699 and 389 clocks
  and then 256. After a warm reset with acq low they are 256 only.
- An input of 1.50 V gives code 0 and one of 0.30 V gives 4095, with no unknown bit, in either
  column. The ramp end and VCTRL of the frames with such inputs and of the frame after each
  stay within 0.12 mV (half an LSB) and 0.05 mV of the last frame before them.

Inputs are stepped only where RAMP lies on the same side of the old and the new level, because
the column model moves its output on RAMP events alone. The columns see RAMP through a copy
that turns each step outside the ramp into a true step (design note "Column model loses its
edge after a long hold").

The figures below come from the model, in `signoff sim signoff/whiteslope.toml logic --corner tt`
on commit d9651c6. That run was made on a copy in which `benches/model_current.sp` also saves
i(vforce). As committed, the deck's AC runs find no i(vforce), so the tables cannot be made
and the bench stops before the logic runs. The row stays pending until that deck is mended.

| figure, model at tt | value |
|---|---|
| calibration phases to a settled lock | 12 |
| span, even and odd column | 3284 and 3284 codes |
| frames checked | 24 |
| logic.failures | 0 |
| Icarus run time | 5 s (about 100 s with the block runs for the tables) |

With the planted fault `comparator_sync_one_stage`, in which the second synchroniser stage is
loaded from the comparator input, every code that is not 0 or 4095 is one count short and the
same run on a patched copy reads 40 failures. `make logic` passes on that copy, since its own
test checks only spans and a window of codes.

