# Reads a routed peakfind into OpenSTA and names the corner and Liberty files in the report.
# Environment: STA_LIBERTY (Liberty files), STA_NETLIST, STA_SDC, STA_SPEF, STA_CORNER, and the caller's own names.

proc read_peakfind {names} {
  foreach name [concat {STA_LIBERTY STA_NETLIST STA_SDC STA_SPEF STA_CORNER} $names] {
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
}
