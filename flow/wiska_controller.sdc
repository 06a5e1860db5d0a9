# WISKA controller constraints

source /opt/signoff/sdc.tcl

set logic_period 26.13
set count_period 22.2
set host_share 0.3
set analog_share 0.5

# Clocks
create_clock -name clk_logic -period $logic_period [get_ports clk_logic]
create_clock -name clk_cnt -period $count_period [get_ports clk_cnt]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host port on clk_logic
set host_inputs [get_ports {we addr[*] wdata[*]}]
set host_outputs [get_ports {rdata[*]}]
set logic_edge [at_mean_arrival clk_logic]
set_input_delay {*}$logic_edge -max [expr {$host_share * $logic_period}] $host_inputs
set_input_delay {*}$logic_edge -min 0 $host_inputs
set_output_delay {*}$logic_edge -max [expr {$host_share * $logic_period}] $host_outputs
set_output_delay {*}$logic_edge -min 0 $host_outputs

# Analog controls, all registered on clk_logic
set analog_outputs [get_ports {band[*] trim[*] cp_en preset lock}]
set_output_delay {*}$logic_edge -max [expr {$analog_share * $logic_period}] $analog_outputs
set_output_delay {*}$logic_edge -min 0 $analog_outputs

# Asynchronous inputs reach only synchronisers and reset pins. Bound their delay to half a
# clk_logic period and drop their hold and removal checks, which no source clock backs. The input
# delay of 0 is needed too, or check_setup counts their first flops as unconstrained.
set async_inputs [get_ports {rst_n pd wide_pulse}]
set_input_delay -clock clk_logic 0 $async_inputs
set_max_delay [expr {0.5 * $logic_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound the Gray bus into its synchroniser to one clk_cnt period, so that no two bits skew by a
# whole count. It is the only path from clk_cnt to clk_logic, and its hold check is meaningless.
set gray_capture [get_pins {gray_sync_flops.meta*/D}]
set_max_delay $count_period -ignore_clock_latency -from [get_clocks clk_cnt] -to $gray_capture
set_false_path -hold -from [get_clocks clk_cnt] -to $gray_capture

# The only path from clk_logic to clk_cnt is the counter's reset, which its own two clk_cnt flops
# release again. Bound it to half a clk_cnt period and drop its removal check.
set_max_delay [expr {0.5 * $count_period}] -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks clk_cnt]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks clk_cnt]
