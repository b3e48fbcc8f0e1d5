# Timing and power of a routed peakfind at one corner, with OpenRCX parasitics.
# Environment: STA_LIBERTY (Liberty files), STA_NETLIST, STA_SDC, STA_SPEF, STA_CORNER, STA_POWER (1 or 0).

foreach name {STA_LIBERTY STA_NETLIST STA_SDC STA_SPEF STA_CORNER STA_POWER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sta: $name is not set"
    exit 2
  }
}

puts "peakfind corner $::env(STA_CORNER)"
foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
  puts "peakfind liberty [file normalize $liberty]"
}
read_verilog $::env(STA_NETLIST)
link_design peakfind
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 4
report_worst_slack -max -digits 4
report_tns -digits 4
if {$::env(STA_POWER)} {
  report_power -digits 6
}
puts "peakfind end"
exit 0
