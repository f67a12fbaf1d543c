# ==============================================================================
# mudsense_ctl.sdc -- clock, exceptions and derate of the controller
# ==============================================================================

create_clock -name clk -period 100 [get_ports clk]

# RSTN and TEST enter through their own two-flop synchronisers
set_false_path -from [get_ports {rstn test}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
