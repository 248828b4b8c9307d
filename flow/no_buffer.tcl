# The placement and CTS stages call repair_design and clock_tree_synthesis whatever the configuration says,
# and both stop (RSZ-0022, RSZ-0110) in a library without a buffer. The block has no clock net, so both
# are replaced by a note before their step, and no cell is added or resized.
proc repair_design_helper { } {
  puts "repair_design skipped: the library has no buffer cell"
}

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: the library has no buffer cell and the block no clock net"
}
