# Environment: LIBS, NETLIST, DESIGN, SDC, SPEF, INSERTED (record of the inserted cells),
# OUT (folder for the JSON reports)
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# TIMING
# One path to every endpoint, so the worst and the total come from one list
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 \
  -format json > $::env(OUT)/hold.json
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
  -format json > $::env(OUT)/setup.json
report_worst_slack -min -digits 4
report_worst_slack -max -digits 4
report_tns -min -digits 4
report_tns -max -digits 4
if { [llength [all_clocks]] != 1 } {
  error "hold_study: [llength [all_clocks]] clocks, the study reads the period of one"
}
puts "hold_study: period [get_property [lindex [all_clocks] 0] period]"

# ARRIVALS AT A OF OUR CELLS
# These stay below the reports, because get_property arrival_* ends this sta in a
# segmentation fault when no timing report has run yet.
foreach instance [get_cells *] {
  set cell [get_property $instance ref_name]
  if { ![string match ratrim_* $cell] } {
    continue
  }
  foreach pin [get_pins -of_objects $instance] {
    if { [get_property $pin lib_pin_name] == "A" } {
      set times {}
      foreach property {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall} {
        lappend times [get_property $pin $property]
      }
      puts "hold_study: arrival [get_full_name $instance] $cell [join $times]"
    }
  }
}

# INSERTED CELLS
set names {}
set record [open $::env(INSERTED)]
foreach line [split [read $record] "\n"] {
  if { [llength $line] == 2 } {
    lappend names [lindex $line 0]
  }
}
close $record
foreach name $names {
  set cell [get_property [get_cells $name] ref_name]
  puts "hold_study: inserted $name $cell [get_property [get_lib_cells */$cell] area]"
}

# Every input toggles once in two cycles, and the registers pass it on.
set_power_activity -input -activity 0.5 -duty 0.5
if { [llength $names] > 0 } {
  report_power -instances [get_cells $names] -format json > $::env(OUT)/power.json
}
puts "hold_study: done"
