# Setup and hold checks at the D pins of our flip-flops in the routed gcd
foreach name {IPORA_KIT_LIBERTY IPORA_LIBERTY IPORA_VERILOG IPORA_TOP IPORA_SDC IPORA_SPEF IPORA_CELLS IPORA_PIN} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}

# the kit's Liberty, then ours unless it is none
set paths [list $::env(IPORA_KIT_LIBERTY)]
if {$::env(IPORA_LIBERTY) ne "none"} {
  lappend paths $::env(IPORA_LIBERTY)
}
set names {}
set index 0
foreach path $paths {
  incr index
  if {![file readable $path]} {
    puts "Error: Liberty file $path is missing"
    exit 1
  }
  read_liberty $path
  set found {}
  foreach library [get_libs *] {
    if {[lsearch -exact $names [get_name $library]] < 0} {
      lappend found [get_name $library]
    }
  }
  if {[llength $found] != 1} {
    puts "Error: reading $path added [llength $found] libraries, not one"
    exit 1
  }
  puts "gcd_checks library $index [lindex $found 0]"
  lappend names [lindex $found 0]
}

foreach name {IPORA_VERILOG IPORA_SDC IPORA_SPEF} {
  if {![file readable $::env($name)]} {
    puts "Error: file $::env($name) is missing"
    exit 1
  }
}
read_verilog $::env(IPORA_VERILOG)
link_design $::env(IPORA_TOP)
read_sdc $::env(IPORA_SDC)
read_spef $::env(IPORA_SPEF)
set_cmd_units -time ns
report_units

# the endpoints: the given pin of every instance of the given cells
set endpoints {}
foreach instance [get_cells -hierarchical *] {
  set cell_name [get_property $instance ref_name]
  if {[lsearch -exact $::env(IPORA_CELLS) $cell_name] >= 0} {
    # by the pins of the instance, since names such as out[0]$_DFF_P_ do not work as patterns
    set found 0
    foreach pin [get_pins -of_objects $instance] {
      if {[get_property $pin lib_pin_name] eq $::env(IPORA_PIN)} {
        lappend endpoints $pin
        puts "gcd_checks endpoint [get_full_name $pin] $cell_name"
        incr found
      }
    }
    if {$found != 1} {
      puts "Error: instance [get_full_name $instance] of $cell_name has $found pins $::env(IPORA_PIN)"
      exit 1
    }
  }
}
if {$endpoints eq {}} {
  puts "Error: the design holds no instance of $::env(IPORA_CELLS)"
  exit 1
}

# one row per endpoint, its worst path
set count [llength $endpoints]
puts "gcd_checks report setup"
report_checks -path_delay max -to $endpoints -format end -group_path_count $count -endpoint_path_count 1 -digits 6
puts "gcd_checks report hold"
report_checks -path_delay min -to $endpoints -format end -group_path_count $count -endpoint_path_count 1 -digits 6
puts "gcd_checks end"
