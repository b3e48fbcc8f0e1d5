# Timing and power of a routed peakfind at one corner, with OpenRCX parasitics.
# Environment: STA_LIBERTY (Liberty files), STA_NETLIST, STA_SDC, STA_SPEF, STA_CORNER, STA_POWER (1 or 0).

source [file join [file dirname [info script]] read.tcl]
read_peakfind {STA_POWER}

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 4
report_worst_slack -max -digits 4
report_tns -digits 4
if {$::env(STA_POWER)} {
  report_power -digits 6
}
puts "peakfind end"
exit 0
