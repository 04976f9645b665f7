# ==============================================================================================
# report.tcl  slack, area and power of the routed logic at one corner
# ==============================================================================================
# One OpenROAD session for each Liberty view, so that no corner's latency leaks into another.
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# ---- design and corner -----------------------------------------------------------------------
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIB)

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# ---- parasitics ------------------------------------------------------------------------------
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# ---- figures ---------------------------------------------------------------------------------
# check_setup lists unclocked and unconstrained points; any such line fails the run.
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts [format "electrical_violations = %d" [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# Clock running and every data input still: the logic's power once the search has ended.
set_power_activity -input -activity 0.0
report_power
set power [sta::design_power [sta::cmd_scene]]
puts [format "power_uw = %.4f" [expr {[lindex $power 3] * 1e6}]]

set block [ord::get_db_block]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set dbu [$block getDefUnits]
puts [format "cell_area_um2 = %.1f" [expr {$area / ($dbu * $dbu)}]]
set die [$block getDieArea]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / double($dbu * $dbu)}]]
