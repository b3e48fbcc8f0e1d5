# our cells' copies stay as the RTL wrote them, so the resizer cannot swap one for another drive
set touched 0
foreach inst [get_cells *] {
  if {[lsearch -exact $::env(ALLCELLS_CELLS) [get_property $inst ref_name]] >= 0} {
    set_dont_touch $inst
    incr touched
  }
}
puts "allcells: dont_touch on $touched instances of our cells"
