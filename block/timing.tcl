# Timing of the routed block
foreach name {LIBERTY NETLIST SPEF SDC DESIGN THROUGH} {
  if { ![info exists ::env($name)] } {
    puts "timing: $name is not set"
    exit 1
  }
}

# design and parasitics
if { [catch {
  read_liberty $::env(LIBERTY)
  read_verilog $::env(NETLIST)
  link_design $::env(DESIGN)
  read_spef $::env(SPEF)
  read_sdc $::env(SDC)
} message] } {
  puts "timing: cannot load the design: $message"
  exit 1
}

# worst path, and the worst falling path to each output
report_checks -path_delay max -digits 3
report_checks -path_delay max -fall_to [all_outputs] -format end -group_path_count 4 -digits 3

# every complement rail named must lie on a timed path
foreach net $::env(THROUGH) {
  set found [get_nets -quiet $net]
  if { [llength $found] == 0 } {
    puts "timing: the block has no net $net"
    exit 1
  }
  if { [llength [find_timing_paths -path_delay max -through $found]] == 0 } {
    puts "timing: no timed path passes through $net"
    exit 1
  }
  report_checks -path_delay max -through $found -format end -digits 3
}
puts "timing: paths pass through [llength $::env(THROUGH)] complement nets"

# hold the block to its clock
set clocks [all_clocks]
if { [llength $clocks] != 1 } {
  puts "timing: the constraints give [llength $clocks] clocks, not one"
  exit 1
}
set period [get_property [lindex $clocks 0] period]
set slack [worst_slack -max]
if { $slack == "" || ![string is double -strict $slack] } {
  puts "timing: no worst slack could be read"
  exit 1
}
puts [format "timing: worst slack %.3f ns at a clock of %.3f ns" $slack $period]
if { $slack < 0 } {
  puts "timing: the block misses its clock"
  exit 1
}
