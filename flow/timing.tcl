# ============================================================================
# timing.tcl   Routed timing of the logic at one corner
# ============================================================================
read_db     $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

set ::clock_tree_built 1
source $::env(TIMING_SDC)

# ----------------------------------------------------------------------------
# Routed parasitics
# ----------------------------------------------------------------------------
# The SPEF is read after the SDC, since OpenSTA times a later set_load
# wrongly until the parasitics are read again.
read_spef $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f"  [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Every path between the two clocks must end under a set_max_delay of the SDC,
# so an endpoint timed against the other clock's edge counts as unbounded.
set crossings 0
set unbounded 0
foreach {launch capture} {div_clk ref_clk ref_clk div_clk} {
  foreach path_end [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
                      -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
                      -unique_paths_to_endpoint] {
    incr crossings
    if {![$path_end is_path_delay]} {
      incr unbounded
      puts "unbounded crossing $launch to [get_full_name [$path_end pin]]"
    }
  }
}
puts "crossings = $crossings"
puts "unbounded_crossings = $unbounded"

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Fill and antenna cells are physical only and are left out.
set cells 0
set area  0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_ANTENNACELL}} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

puts [format "area_um2 = %.1f" [expr {$area / $dbu / $dbu}]]
puts "cells = $cells"
puts "flops = [llength [all_registers -edge_triggered]]"
