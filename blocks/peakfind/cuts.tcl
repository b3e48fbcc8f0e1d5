# Setup paths of a routed peakfind for the failing-path cuts, with OpenRCX parasitics.
# Every endpoint with negative slack, at most STA_PATHS paths, or the STA_PATHS worst endpoints when none fails.
# Environment: STA_LIBERTY (Liberty files), STA_NETLIST, STA_SDC, STA_SPEF, STA_CORNER, STA_PATHS.

source [file join [file dirname [info script]] read.tcl]
read_peakfind {STA_PATHS}

set count $::env(STA_PATHS)
set groups {}
foreach clock [all_clocks] {
  lappend groups [get_name $clock]
}
# below zero by more than a femtosecond
set negative -1e-6
set failing [llength [find_timing_paths -path_delay max -group_path_count $count -slack_max $negative -path_group $groups]]
if {$failing > 0} {
  puts "peakfind cuts failing $failing of at most $count"
  set limit [list -slack_max $negative]
} else {
  set reported [llength [find_timing_paths -path_delay max -group_path_count $count -path_group $groups]]
  puts "peakfind cuts worst $reported of at most $count"
  set limit {}
}
report_checks -path_delay max -group_path_count $count -path_group $groups {*}$limit -sort_by_slack \
  -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 4
puts "peakfind end"
exit 0
