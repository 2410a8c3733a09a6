# Whole-circuit bench held up by its clock source

The top bench took about 30 minutes of one core and 3.2 GB a corner (four frames, every node
saved), and 19 minutes for two frames with only the read nodes saved. The clock was an
analog pulse source with 100 ps edges feeding an adc_bridge into the logic. ngspice places a
breakpoint at every corner of the pulse and restarts its step small after each, so the
transient took about 30 steps a clock although no analog block sees the clock.

Fix: the 180 MHz clock is made inside the co-simulation wrapper (`tb/ws_ctrl_cosim.sv`,
`timescale 1ns / 100fs` so that its period is exactly the benches' 5.5556 ns). The analog
side sees the logic's phases, through dac bridges with 200 ps edges and 200 Ohm, and the
codes, which change once a frame. The bench now takes 30 s at tt (schematic) and reads the
same spans and ramp end as before.
