# Constraints of the AMALF trim controller (flow and timing)
# clk: 32.768 kHz from the SoC. az, reg_dis, trim_start, code_load, code_in and rst_n come from the
# SoC's register bank on the same clock; cmp1, cmp2 from the analog read-back, asynchronous, into
# a synchroniser; the outputs go to the level shifters of the analog block.
current_design amalf_ctrl

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
} else {
  set_clock_transition 0.15 [get_clocks clk]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# 5 % derates, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port budgets from the mean clock arrival at the registers: a fifth of the period at most, and
# a launch as early as the registers' own clock (0) at least
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set sync_in [get_ports {rst_n az reg_dis trim_start code_load code_in[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $sync_in
set_input_delay {*}$outside -min 0.0 $sync_in
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# cmp1, cmp2: asynchronous analog read-back into one synchroniser flop each; a short wire
# bound (from any moment: input delay 0) keeps a full period to resolve, and no hold check
# applies to an asynchronous input
set_input_delay 0.0 -clock clk [get_ports {cmp1 cmp2}]
set_max_delay -ignore_clock_latency -from [get_ports {cmp1 cmp2}] 2.0
set_false_path -hold -from [get_ports {cmp1 cmp2}]
