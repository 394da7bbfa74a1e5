# Final timing of the routed controller at one corner, with the flow's own parasitics

read_liberty $::env(ROLTRIM_LIB)
read_db $::env(ROLTRIM_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ROLTRIM_SDC)
read_spef $::env(ROLTRIM_RESULTS)/6_final.spef

# worst path of each group
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4

# electrical limits
# The counts follow the report, because the fanout count crashes on a graph that no check has
# visited yet.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# background power
# In the background only the slot counter and gb run: gb passes 9 clocks in 16, so it is high for
# 4.5 periods in 16, and gs is stopped. rst_n and run hold, and dec follows random decisions.
proc gate_output {name} {
  set pins [get_pins -quiet $name/GCLK]
  if {[llength $pins] != 1} { error "no single clock gate output $name/GCLK" }
  return $pins
}
if {[info exists ::env(ROLTRIM_POWER)] && $::env(ROLTRIM_POWER)} {
  set_power_activity -input_ports {rst_n run} -activity 0
  set_power_activity -input_ports dec -activity 0.5
  set_power_activity -pins [gate_output icg_b.g] -activity 1.125 -duty 0.28
  set_power_activity -pins [gate_output icg_s.g] -activity 0 -duty 0
  report_power -digits 6
}
