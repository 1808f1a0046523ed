# Steps the icdr block does without
# The library has no single-rail buffer and one drive of each cell, so the resizer has nothing to
# insert or swap, and the block is combinational, so it has no clock tree. These steps report that
# and leave the netlist as the generator wrote it.
foreach {command reason} {
  repair_design {the library has no buffer to insert or size to swap}
  repair_timing {the library has no buffer to insert or size to swap}
  clock_tree_synthesis {the block has no clock}
} {
  if { [info commands ::icdr_kept_$command] == "" } {
    rename ::$command ::icdr_kept_$command
  }
  proc ::$command { args } "puts \"icdualrail: $command skipped, $reason\""
}
