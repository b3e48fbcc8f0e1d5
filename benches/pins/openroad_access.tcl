# OpenROAD pin access of one cell placed alone at the origin

# inputs
foreach name {ACCESS_CELL ACCESS_TECH_LEF ACCESS_CELL_LEF ACCESS_TRACKS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# libraries
read_lef $::env(ACCESS_TECH_LEF)
read_lef $::env(ACCESS_CELL_LEF)
set db [ord::get_db]
set tech [$db getTech]
set master [$db findMaster $::env(ACCESS_CELL)]
if {$master eq "NULL"} {
  error "no cell $::env(ACCESS_CELL) in $::env(ACCESS_CELL_LEF)"
}
set site [$master getSite]
if {$site eq "NULL"} {
  error "cell $::env(ACCESS_CELL) has no site"
}

# one row of ten sites, the cell unturned at its origin
set sites 10
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip access]
$block setDieArea [odb::new_Rect 0 0 [expr {$sites * [$site getWidth]}] [$site getHeight]]
odb::dbRow_create $block row $site 0 0 R0 HORIZONTAL $sites [$site getWidth]
set inst [odb::dbInst_create $block $master cell]
$inst setOrient R0
$inst setLocation 0 0
$inst setPlacementStatus PLACED

# one net a pin
foreach iterm [$inst getITerms] {
  set mterm [$iterm getMTerm]
  set net [odb::dbNet_create $block [$mterm getName]]
  set type [$mterm getSigType]
  if {$type eq "POWER" || $type eq "GROUND"} {
    $net setSpecial
    $net setSigType $type
  }
  $iterm connect $net
}

# tracks, then routing layers as in the platform's fastroute.tcl
source $::env(ACCESS_TRACKS)
set_routing_layers -signal Metal2-Metal5
pin_access

# track patterns: origin, count, step
puts "access units [$tech getDbUnitsPerMicron]"
foreach grid [$block getTrackGrids] {
  set layer [[$grid getTechLayer] getName]
  if {$layer ne "Metal1" && $layer ne "Metal2"} {
    continue
  }
  for {set index 0} {$index < [$grid getNumGridPatternsX]} {incr index} {
    puts "access tracks $layer x [$grid getGridPatternX $index]"
  }
  for {set index 0} {$index < [$grid getNumGridPatternsY]} {incr index} {
    puts "access tracks $layer y [$grid getGridPatternY $index]"
  }
}

# Access points of a master pin are stored in the master's frame, which is also the
# design's here. Only one instance exists, so all of them belong to it.
set pins {}
foreach mterm [$master getMTerms] {
  if {[$mterm getSigType] eq "SIGNAL"} {
    dict set pins [$mterm getName] {}
  }
}
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin eq "NULL" || [$mpin getMaster] ne $master} {
    continue
  }
  set name [[$mpin getMTerm] getName]
  if {[dict exists $pins $name]} {
    dict lappend pins $name [$point getPoint]
  }
}
dict for {name points} $pins {
  puts "access pin $name [llength $points]"
  foreach point $points {
    puts "access point $name [lindex $point 0] [lindex $point 1]"
  }
}
puts "access end"
