current_design trim_sar

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR
# CMP changes a decision delay after STROBE, which rises on the falling edge,
# and is sampled on the next rising edge.
set_input_delay -clock clk -clock_fall -max 300 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# ASYNCHRONOUS INPUTS
# EN and BIAS_OK enter through two-stage synchronisers. RST_N may be released
# on any edge, because every register but the synchronisers' first stages loads
# its reset value again until GO rises. Each keeps a setup bound only, and the
# zero input delay keeps the first stages from counting as unconstrained.
set asynchronous [get_ports {rst_n en bias_ok}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay 100 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# TRIM, CAL and READY set analog switches and SHORT and STROBE time the readout,
# so the budget is a small share of the period.
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
