# OpenSTA read check: one Liberty, the Verilog wrapper of the nets and their SPEF files
foreach name {IPORA_LIBERTY IPORA_VERILOG IPORA_TOP IPORA_SPEF_LIST IPORA_REPORT_NET} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    puts stderr "Error: environment variable $name is not set"
    exit 1
  }
}

read_liberty $::env(IPORA_LIBERTY)
read_verilog $::env(IPORA_VERILOG)
link_design $::env(IPORA_TOP)

# SPEF files, one path a line
set list [open $::env(IPORA_SPEF_LIST)]
set spef_files {}
foreach line [split [read $list] "\n"] {
  set line [string trim $line]
  if {$line ne ""} {
    lappend spef_files $line
  }
}
close $list
if {$spef_files eq {}} {
  puts stderr "Error: $::env(IPORA_SPEF_LIST) lists no SPEF file"
  exit 1
}

# OpenSTA 3.1 keeps the nets of earlier files when it reads the next one
foreach path $spef_files {
  read_spef $path
}

set_cmd_units -capacitance fF
report_units
report_net -digits 6 $::env(IPORA_REPORT_NET)
