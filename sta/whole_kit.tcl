# OpenSTA reads the kit's whole Liberty of a corner and then ours
foreach name {IPORA_KIT_LIBERTY IPORA_LIBERTY} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}

# the libraries read since the last call, by name
proc new_libraries {known} {
  set found {}
  foreach library [get_libs *] {
    set name [get_name $library]
    if {[lsearch -exact $known $name] < 0} {
      lappend found $name
    }
  }
  return $found
}

set names {}
set index 0
foreach path [list $::env(IPORA_KIT_LIBERTY) $::env(IPORA_LIBERTY)] {
  incr index
  if {![file readable $path]} {
    puts "Error: Liberty file $path is missing"
    exit 1
  }
  read_liberty $path
  set found [new_libraries $names]
  if {[llength $found] != 1} {
    puts "Error: reading $path added [llength $found] libraries, not one"
    exit 1
  }
  puts "whole_kit library $index [lindex $found 0]"
  lappend names [lindex $found 0]
}

# the cells of ours that the kit holds too
set kit [get_libs [lindex $names 0]]
foreach cell [get_lib_cells [lindex $names 1]/*] {
  set cell_name [get_name $cell]
  if {[$kit find_liberty_cell $cell_name] ne "NULL"} {
    puts "whole_kit shared $cell_name"
  }
}
puts "whole_kit end"
