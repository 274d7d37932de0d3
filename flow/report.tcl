read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RCX)
set spef $::env(REPORT_DIR)/$::env(REPORT_CORNER).spef
write_spef $spef
read_spef $spef

# The tree builder's dummy loads drive nets without wires, so only a driver
# with loads counts as missing parasitics
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if { ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  error "parasitics incomplete: $annotation"
}
foreach line [lrange [split $annotation "\n"] 1 end] {
  set driver [string trim $line]
  if { $driver eq "" || [string match "Found *" $driver] } {
    continue
  }
  set pin [get_pins -quiet [string map {[ \\[ ] \\]} $driver]]
  if { $pin eq "" } {
    error "no parasitics at $driver"
  }
  set net [get_nets -of_objects $pin]
  if { $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    error "no parasitics on the net of $driver"
  }
}

# CONSTRAINTS
sta::with_output_to_variable setup_problems { check_setup }
if { [string trim $setup_problems] ne "" } {
  error "check_setup: $setup_problems"
}

# REPORTS
set paths $::env(REPORT_DIR)/$::env(REPORT_CORNER)_paths.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths

# FIGURES
foreach {name kind} {setup max hold min} {
  set slack [sta::worst_slack -$kind]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no $name path at the $::env(REPORT_CORNER) corner"
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $::env(REPORT_CORNER) $slack]
}
