current_design sislok_ctrl

set ref_period 4000
# the fastest band, 6.55 GHz at ff and -40 C, gives div2 a period of 305 ps
set div2_period 300
set port_share 0.2
set derate 0.05

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div2 -period $div2_period [get_ports div2]
# jitter moves the next edge only, so the margin is on setup
set_clock_uncertainty -setup 20 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# register bus and analog controls
set bus_inputs [get_ports {reg_write reg_address* reg_write_data*}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $bus_inputs
set_input_delay -clock ref_clk -max [expr {$ref_period * $port_share}] $bus_inputs
set_input_delay -clock ref_clk -min 0 $bus_inputs
set_load 5 [all_outputs]
set_output_delay -clock ref_clk -max [expr {$ref_period * $port_share}] [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# rst_n is asserted at any time and released through a synchroniser in each
# domain, so its paths keep a bound of one div2 period and no hold check
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports rst_n]
set_max_delay $div2_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count crosses into ref_clk through two flops, and its bits keep
# under one div2 period of skew so that the first stage samples the old or the
# new count. The bound starts from the clock because synthesis merges gray[0]
# with binary[1], which holds the same value.
set sampled [get_cells div2_counter.sampled*]
set_max_delay $div2_period -ignore_clock_latency -from [get_clocks div2] -to $sampled
set_false_path -hold -from [get_clocks div2] -to $sampled

set_timing_derate -early -cell_delay -net_delay [expr {1.0 - $derate}]
set_timing_derate -late -cell_delay -net_delay [expr {1.0 + $derate}]
