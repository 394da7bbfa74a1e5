# Roltrim controller constraints, for the stock flow and for the per-corner timing afterwards

current_design roltrim_ctrl

# Setup of the drivers' retiming registers at slow and their hold at fast, and the skew that we
# allow either way between their clk pins and the controller's
set retime_setup 0.35
set retime_hold 0.15
set clock_skew 0.2

# clock
create_clock -name clk -period 4.0 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# The flow sources this file again once the tree is built, and the clock must then stay
# propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_max_fanout 16 [current_design]

# derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dec
# dec is the output of the decision register in the drivers, which takes the SR latch at the
# rising edge of clk and brings it out 0.15 to 0.6 ns later. The controller samples it at the
# next falling edge.
set dec_late [expr {0.6 + $clock_skew}]
set dec_early [expr {0.15 - $clock_skew}]
set_input_delay -max $dec_late -clock clk [get_ports dec]
set_input_delay -min $dec_early -clock clk [get_ports dec]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports dec]

# run
# run comes from a register of the user's logic on the rising edge of clk, and every flop that
# samples it does so at a falling edge. A quarter period is left for the user's register and
# route.
set_input_delay -max 1.0 -clock clk [get_ports run]
set_input_delay -min 0.0 -clock clk [get_ports run]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {run rst_n}]

# rst_n
# rst_n may be asserted and released at any time. A release near a clock edge can leave some
# flops one clock behind the others or briefly metastable, which the counted preset absorbs
# before the search starts, so the reset net is held to one period instead of being timed
# against clk.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# analog controls
# Every control leaves at a falling edge and is taken by its register in the drivers at the
# next falling edge, so it is timed to that register's setup and hold. The launch counts from
# the clock at the pin, through the controller's own clock tree.
set controls [get_ports {sel_cal preset charge up_f park_f share_f up_c park_c share_c}]
set_output_delay -max [expr {$retime_setup + $clock_skew}] -clock clk -clock_fall $controls
set_output_delay -min [expr {-($retime_hold + $clock_skew)}] -clock clk -clock_fall $controls

# status outputs
# cal and ready go to the user's logic, which gets 0.5 ns before the next edge of either kind
# for its route and setup. ready changes once after a reset and then holds, so it gets one
# period more.
set status [get_ports {cal ready}]
foreach edge {{} -clock_fall} {
  set_output_delay -max 0.5 -clock clk {*}$edge -add_delay $status
  set_output_delay -min 0.0 -clock clk {*}$edge -add_delay $status
}
set_multicycle_path 2 -setup -to [get_ports ready]
set_multicycle_path 1 -hold -to [get_ports ready]

# Loads: the retiming register's input (about 2 fF, an estimate until the drivers are drawn)
# and 5 fF of route
set_load 0.007 $controls
set_load 0.010 [get_ports {cal ready}]
