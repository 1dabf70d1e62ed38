# Timing and antenna figures of the routed block, run through ORFS's "make run"

set results $::env(RESULTS_DIR)
set spef $results/6_final.spef

# Liberty corners
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $results/6_final.odb

# Parasitics and constraints
# The SDC picks its reference register from the clock latencies, so the
# parasitics go in first. OpenSTA then times the SDC's output loads wrongly
# until the SPEF is read again.
if {[file exists $spef]} {
  puts "figures: parasitics from $spef"
  read_spef $spef
} else {
  puts "figures: parasitics estimated from global routing"
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -global_routing
}

set ::clock_tree_built 1
source $::env(OFFSET_SEARCH_SDC)

if {[file exists $spef]} {
  read_spef $spef
}

# Report
puts "figures: units"
report_units

foreach corner {slow fast} {
  puts "figures: setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "figures: hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

puts "figures: antennas"
check_antennas

puts "figures: end"
