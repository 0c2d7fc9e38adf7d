# LIBRARIES
# The kit's technology LEF defines CoreSite, which our LEFs name, so it is read first.
foreach lef $::env(LEFS) {
  read_lef $lef
}
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design hold_probe

# HOLD BUFFERS
# At this debug level the resizer names each buffer it keeps for hold repair.
set_debug_level RSZ resizer 1
report_buffers -filtered
puts "hold_buffers: done"
