# OpenSTA delay calculation of one net: the driver's clock arc and the arrival and slew of every sink
foreach name {IPORA_LIBERTY_LIST IPORA_VERILOG IPORA_TOP IPORA_SPEF IPORA_NET IPORA_DRIVER IPORA_DRIVER_PIN
              IPORA_CLOCK_PIN IPORA_CLOCK_PORT IPORA_CLOCK_SLEW_NS IPORA_CALCULATOR IPORA_ENABLE_PORT} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}
set net_name $::env(IPORA_NET)
set driver $::env(IPORA_DRIVER)
set clock_pin "$driver/$::env(IPORA_CLOCK_PIN)"
set driver_pin "$driver/$::env(IPORA_DRIVER_PIN)"

# Liberty files in the given order, one path a line
set list [open $::env(IPORA_LIBERTY_LIST)]
set libraries {}
foreach line [split [read $list] "\n"] {
  set line [string trim $line]
  if {$line ne ""} {
    lappend libraries $line
  }
}
close $list
if {$libraries eq {}} {
  puts "Error: $::env(IPORA_LIBERTY_LIST) lists no Liberty file"
  exit 1
}
foreach path $libraries {
  if {![file readable $path]} {
    puts "Error: Liberty file $path is missing"
    exit 1
  }
  read_liberty $path
}

read_verilog $::env(IPORA_VERILOG)
link_design $::env(IPORA_TOP)
# The SPEF is read without -reduce, with which OpenSTA 3.1.0 gave every sink the driver pin's
# arrival under dmp_ceff_two_pole and arnoldi.
read_spef $::env(IPORA_SPEF)

# clock and calculator, in the units of the tables
set_cmd_units -time ns -capacitance pF -resistance kohm
if {$::env(IPORA_ENABLE_PORT) eq "none"} {
  create_clock -name clock -period 10 [get_ports $::env(IPORA_CLOCK_PORT)]
  set_input_transition $::env(IPORA_CLOCK_SLEW_NS) [get_ports $::env(IPORA_CLOCK_PORT)]
  # An ideal clock ignores the input transition and reaches the clock pin with a zero slew, so the
  # clock is propagated.
  set_propagated_clock [all_clocks]
} else {
  # a latch's data arc: the enable held open, and the data edge at time zero
  create_clock -name clock -period 10
  set_case_analysis 1 [get_ports $::env(IPORA_ENABLE_PORT)]
  set_input_delay 0 -clock clock [get_ports $::env(IPORA_CLOCK_PORT)]
  set_input_transition $::env(IPORA_CLOCK_SLEW_NS) [get_ports $::env(IPORA_CLOCK_PORT)]
}
set_delay_calculator $::env(IPORA_CALCULATOR)
report_units

# Reading an arrival before any timing has been computed crashed OpenSTA 3.1.0 after
# set_delay_calculator, so report_dcalc comes first.
report_dcalc -from $clock_pin -to $driver_pin -digits 6

# our own lines, in ps and fF
set_cmd_units -time ps -capacitance fF
report_units
set scene [sta::cmd_scene]

proc pin_line {pin} {
  foreach edge {rise fall} {
    set arrival [get_property $pin arrival_max_$edge]
    set slew [get_property $pin slew_max_$edge]
    puts [format "dcalc pin %s %s arrival %.6f slew %.6f" [get_full_name $pin] $edge $arrival $slew]
  }
}

puts "dcalc calculator $::env(IPORA_CALCULATOR)"
set cell_name [get_property [get_cells $driver] ref_name]
set index 0
foreach library [get_libs *] {
  incr index
  set holds [expr {[$library find_liberty_cell $cell_name] ne "NULL" ? "holds" : "lacks"}]
  puts "dcalc library $index [get_name $library] $holds $cell_name"
}

# OpenSTA 3.1.0 links an instance to the first library that holds its cell, but times it with the
# last one, so the loads' capacitances are looked up there.
proc timing_cell {cell_name} {
  set found NULL
  foreach library [get_libs *] {
    set cell [$library find_liberty_cell $cell_name]
    if {$cell ne "NULL"} {
      set found $cell
    }
  }
  return $found
}

set linked [get_property [get_cells $driver] liberty_cell]
puts "dcalc driver $driver cell [get_name $linked] library [get_name [$linked liberty_library]]"
pin_line [get_pins $clock_pin]
set edge [get_timing_edges -from $clock_pin -to $driver_pin]
puts [format "dcalc arc %s %s rise %.6f fall %.6f" $clock_pin $driver_pin \
        [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]]
pin_line [get_pins $driver_pin]

# The capacitance property is the rise value, and the scene's min and max are the pin's two values.
foreach pin [get_pins -of_objects [get_nets $net_name]] {
  if {![$pin is_load]} {
    continue
  }
  pin_line $pin
  set cell [timing_cell [get_property [$pin instance] ref_name]]
  set rise [get_property [$cell find_liberty_port [get_property $pin lib_pin_name]] capacitance]
  set port [$pin liberty_port]
  set low [expr {[$port capacitance $scene min] * 1e15}]
  set high [expr {[$port capacitance $scene max] * 1e15}]
  puts [format "dcalc load %s cell %s library %s capacitance %.6f low %.9f high %.9f" [get_full_name $pin] \
          [get_name $cell] [get_name [$cell liberty_library]] $rise $low $high]
}
puts "dcalc end"

report_net -digits 6 $net_name
