# sikar_seq timing constraints (Liberty units: ns, pF).
current_design sikar_seq

# The tester's clock is 50 MHz; the logic is timed at 100 MHz for margin.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
# Tester clock jitter and the tree's estimate before it is built.
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5 % on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input comes through a kit buffer (the tester's pads, the comparator's sg13g2_buf):
# 0.2 ns edges.
set_input_transition 0.20 [all_inputs]

# Tester inputs: launched on the tester's clock edge, settled within 30 % of the period
# (its skew, the pads and the wire to the block), held 5 % of the period past the edge.
# rst_n is asserted at any time, but released on a tester edge: its release is timed here
# (recovery and removal at every register), not false-pathed.
set tester_in [get_ports {test_en load code_in[*] rst_n}]
set_input_delay -clock clk -max [expr {0.30 * $clk_period}] $tester_in
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $tester_in

# cmp: the on-chip comparator latches on strobe (a register of this block) and reaches the
# block through a kit buffer: regeneration and buffer within half the period, and no change
# before 5 % of it (strobe's clock-to-Q and the latch's own delay).
set_input_delay -clock clk -max [expr {0.50 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] [get_ports cmp]

# idle: a static level from the chip's control, like load; it reaches only the quench output,
# through one gate. Timed as a tester input, so that its path to quench is held to the period.
set_input_delay -clock clk -max [expr {0.30 * $clk_period}] [get_ports idle]
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] [get_ports idle]

# Outputs drive sg13g2_buf_1 / buf_2 / buf_4 inputs at transistor level, which steer the DAC,
# the quench, kick and sample switches and the detector: those settle within 30 % of the period
# after the buffer. No downstream register samples them, so no hold time is owed (-min 0).
set_output_delay -clock clk -max [expr {0.30 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
# One sg13g2_buf_4 input (3.5 fF) and some 50 um of wire on each output.
set_load 0.010 [all_outputs]
