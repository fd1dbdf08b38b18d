# davtrng_logic timing and power of the routed block at one corner

read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every cell and net by 5 % both ways, whether or not the flow kept it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report worst slack both ways
puts "flow_report: slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded

# Count cells and area without fill, tap and decap cells
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} { continue }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts [format "flow_report: cells %d" $cells]
puts [format "flow_report: area %.2f" $area]

# Estimate power at the highest FCLK that the ring gives at this corner,
# with inputs at 10 % activity
if {[info exists ::env(POWER_FCLK_NS)]} {
  create_clock -name fclk -period $::env(POWER_FCLK_NS) [get_ports fclk]
  set_propagated_clock [all_clocks]
}
set_power_activity -input -activity 0.1
puts "flow_report: power"
report_power -digits 6
