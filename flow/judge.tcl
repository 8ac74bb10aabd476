# ------------------------------------------------------------------------------------------------
# judge.tcl
# Routed logic timed at one corner, with antenna and DRV counts
# ------------------------------------------------------------------------------------------------

# Settings from run.sh
foreach name {JUDGE_ODB JUDGE_SDC JUDGE_LIBS JUDGE_CORNER JUDGE_REPORT JUDGE_RCX JUDGE_SETRC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "judge: $name is not set"
    exit 1
  }
}
set corner $::env(JUDGE_CORNER)

# ================================================================================================
# Design and one corner
# ================================================================================================

read_db $::env(JUDGE_ODB)
foreach library $::env(JUDGE_LIBS) {
  read_liberty $library
}
source $::env(JUDGE_SETRC)
extract_parasitics -ext_model_file $::env(JUDGE_RCX)

set ::clock_tree_built 1
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ================================================================================================
# Figures
# ================================================================================================

# Slack in seconds from the timer, written in ps
set setup [expr {[sta::worst_slack_cmd max] * 1e12}]
set hold  [expr {[sta::worst_slack_cmd min] * 1e12}]

# Violators of each limit, one line each in the timer's report
proc violators {check} {
  sta::redirect_string_begin
  report_check_types $check -violators
  set text [sta::redirect_string_end]
  return [regexp -all -line {\(VIOLATED\)\s*$} $text]
}

set slew        [violators -max_slew]
set capacitance [violators -max_capacitance]
set fanout      [violators -max_fanout]

# Logic cells and their area, fill, taps and decaps aside
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[regexp {^(FILLER|TAPCELL|DECAP)} [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}

set report [open $::env(JUDGE_REPORT) w]
puts $report "$corner cells $cells"
puts $report [format "%s area_um2 %.3f" $corner $area]
puts $report [format "%s setup_slack_ps %.3f" $corner $setup]
puts $report [format "%s hold_slack_ps %.3f" $corner $hold]
puts $report "$corner slew_violations $slew"
puts $report "$corner capacitance_violations $capacitance"
puts $report "$corner fanout_violations $fanout"

if {[info exists ::env(JUDGE_ANTENNA)] && $::env(JUDGE_ANTENNA) eq "1"} {
  set antenna [check_antennas -verbose]
  puts $report "$corner antenna_violations $antenna"
}

puts $report "$corner done"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit 0
