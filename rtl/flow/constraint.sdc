# ============================================================================
# constraint.sdc : 512 kHz modulator clock for the calibration logic
# ============================================================================

current_design isasigma_cal

set clock_period 1953.125
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# The host's pins are not timed to clk. rst_n, cal and load enter through
# two-flop synchronisers, and code_in is used only after the synchronised
# load, so paths from them are not timed.
set_false_path -from [get_ports {rst_n cal load code_in[*]}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
