# pa_seq: REFCLK at 32 MHz; the flops count its falls through the NAND2 and the latch clock gate (rtl/pa_clkgate.sv).
current_design pa_seq

set clk_period 31.25
create_clock -name refclk -period $clk_period [get_ports refclk]
set_clock_uncertainty 0.2 [get_clocks refclk]

# EN is asynchronous to REFCLK. It reaches the flops only as their asynchronous reset and the clock gate's enable
# (NAND2 and latch); the synchroniser's first flop has D tied high. At EN's fall the reset acts at once and needs no
# clock. At EN's rise, the first gated edge may come at any time after it, late or short if EN passed the latch near
# a REFCLK edge: at that edge every flop's D equals its reset value but the synchroniser's first stage, whose late
# or metastable capture the second stage absorbs, so a missed recovery time changes nothing. No path from EN is
# timed.
set_false_path -from [get_ports en]

# WCNT is quasi-static: set by the SoC while EN is low and held through a burst; it is captured at FAST's start,
# three REFCLK falls after EN. Its paths are not timed.
set_false_path -from [get_ports {wcnt[*]}]

# outputs drive the kit's sg13g2_buf_2 inputs (with wire) towards the analog blocks and the SoC's READY input;
# they must settle within half a REFCLK period of the edge that launches them: a fall, for READY a rise
set_load 0.02 [all_outputs]
set seq_outputs [get_ports {bias_on buf_en fc drv_en}]
set_output_delay [expr {$clk_period / 2}] -clock refclk -clock_fall $seq_outputs
set_output_delay 0 -min -clock refclk -clock_fall $seq_outputs
set_output_delay [expr {$clk_period / 2}] -clock refclk [get_ports ready]
set_output_delay 0 -min -clock refclk [get_ports ready]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
