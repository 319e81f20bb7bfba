create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
