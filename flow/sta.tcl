# =============================================================================
# sta.tcl   Routed trim controller timed at one corner
# =============================================================================

set results $::env(TANSY_RESULTS)

# -----------------------------------------------------------------------------
# Design and constraints
# -----------------------------------------------------------------------------

foreach lib $::env(TANSY_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb

# Anything that read_sdc prints between the markers fails the run, because a
# warning there means a pattern matched nothing.
puts "tansy_sdc begin"
read_sdc $::env(TANSY_SDC)
puts "tansy_sdc end"

set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

# rst_n has no input delay on purpose, so the check for missing input delays
# is left out.
puts "tansy_check begin"
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops \
    -generated_clocks -no_output_delay
puts "tansy_check end"

# Each crossing path must end under a max_delay exception, because timing
# between the two periods has no common base and passes by chance.
puts "tansy_crossing begin"
foreach {launch capture} {tclk clk_osc clk_osc tclk} {
  foreach end [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
                   -path_delay min_max -group_path_count 10000 -endpoint_path_count 10] {
    if {![$end is_path_delay]} {
      puts "$launch to $capture without exception at [get_full_name [[$end path] pin]]"
    }
  }
}
puts "tansy_crossing end"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

puts "tansy_figure setup_slack [sta::worst_slack -max]"
puts "tansy_figure hold_slack [sta::worst_slack -min]"

set block  [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells        0
set fillers      0
set cell_area    0.0
set filler_area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area   [expr {[$master getWidth] * [$master getHeight] / $micron / $micron}]
  if {[$master isFiller]} {
    incr fillers
    set filler_area [expr {$filler_area + $area}]
  } else {
    incr cells
    set cell_area [expr {$cell_area + $area}]
  }
}
set core [$block getCoreArea]
set die  [$block getDieArea]

puts "tansy_figure cells $cells"
puts "tansy_figure fillers $fillers"
puts "tansy_figure cell_area [format %.1f $cell_area]"
puts "tansy_figure filler_area [format %.1f $filler_area]"
puts "tansy_figure core_area [format %.1f [expr {[$core dx] * [$core dy] / $micron / $micron}]]"
puts "tansy_figure die_area [format %.1f [expr {[$die dx] * [$die dy] / $micron / $micron}]]"
