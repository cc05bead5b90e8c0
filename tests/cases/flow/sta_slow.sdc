###############################################################################
# Created by write_sdc
###############################################################################
current_design pudix_ctrl
create_clock -name ref -period 3636.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
