# Environment: ODB, SDC, LIBS_SLOW, LIBS_FAST, CELLS, DRIVERS (pins whose nets get the cell),
# PLATFORM_DIR
# For each driver pin and cell: the driver's slew before and after one cell is inserted
# halfway to the load, as OpenROAD's hold repair places it, with placement parasitics.
define_corners slow fast
foreach lib $::env(LIBS_SLOW) {
  read_liberty -corner slow $lib
}
foreach lib $::env(LIBS_FAST) {
  read_liberty -corner fast $lib
}
read_db $::env(ODB)
read_sdc $::env(SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
set_propagated_clock [all_clocks]
estimate_parasitics -placement

set block [ord::get_db_block]
set count 0
foreach cell $::env(CELLS) {
  foreach driver $::env(DRIVERS) {
    set pin [get_pins $driver]
    set net [get_nets -of_objects $pin]
    set load [lindex [get_pins -of_objects $net -filter "direction == input"] 0]
    set before [get_property $pin slew_max]
    set from [[sta::sta_to_db_pin $pin] getBBox]
    set to [[sta::sta_to_db_pin $load] getBBox]
    set x [expr {([$from xCenter] + [$to xCenter]) / 2.0 / [$block getDbUnitsPerMicron]}]
    set y [expr {([$from yCenter] + [$to yCenter]) / 2.0 / [$block getDbUnitsPerMicron]}]
    incr count
    insert_buffer -net [get_full_name $net] -buffer_cell $cell -location [list $x $y] \
      -buffer_name probe$count -net_name probe_net$count
    estimate_parasitics -placement
    set after [get_property $pin slew_max]
    puts [format "slew_probe: %s %s %.4f %.4f %.2f" $cell $driver $before $after [expr {$after / $before}]]
    remove_buffers [get_cells probe$count]
    estimate_parasitics -placement
  }
}
puts "slew_probe: done"
