# Timing of the routed sar_cal at one Liberty corner
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts "FLOW-ERROR $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)

# Design and constraints
# Recovery and removal are checked by default, and the switch is set here so that no setting
# elsewhere can drop them.
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# The SDC carries the same derates, and they are set again here so that no edit of it can drop them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constraint coverage
if { ![check_setup -verbose] } {
  puts "FLOW-ERROR check_setup reports unconstrained or unclocked paths at $corner"
  exit 1
}
report_parasitic_annotation -report_unannotated

# Paths
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical

# Figures
puts "FLOW-FIGURE setup_slack_${corner}_ns [format %.4f [sta::worst_slack -max]]"
puts "FLOW-FIGURE hold_slack_${corner}_ns [format %.4f [sta::worst_slack -min]]"

# Recovery and removal
# The enable synchroniser's output clears the sequencer, so both checks must be present.
foreach {check delay} {recovery max removal min} {
  set ends [find_timing_paths -path_delay $delay -path_group asynchronous -group_path_count 1]
  if { [llength $ends] == 0 } {
    puts "FLOW-ERROR no $check check at $corner"
    exit 1
  }
  set slack [sta::time_sta_ui [[lindex $ends 0] slack]]
  puts "FLOW-FIGURE ${check}_slack_${corner}_ns [format %.4f $slack]"
}

# Areas
# Fill cells are physical only and stay out of the cell area.
set block [ord::get_db_block]
set square_dbu [expr { double([$block getDbUnitsPerMicron]) ** 2 }]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] ne "CORE_SPACER" } {
    set area [expr { double([$master getWidth]) * [$master getHeight] / $square_dbu }]
    set cell_area [expr { $cell_area + $area }]
  }
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $square_dbu }]
puts "FLOW-FIGURE cell_area_um2 [format %.2f $cell_area]"
puts "FLOW-FIGURE core_area_um2 [format %.2f $core_area]"
