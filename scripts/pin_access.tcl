set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set cell $::env(CELL)
set mode $::env(MODE)
set offsets 7
set orients {R0 MX MY R180}
set metal2_pitch $::env(METAL2_PITCH)  ;# dbu, checked against the tracks once they are made

# ROUTER OPTIONS
# Pin mode keeps every Via1 wholly on the pin, so access may not lean on free Metal1 beside it.
if {$mode == "flow"} {
  set route_options {}
} elseif {$mode == "pin"} {
  set route_options {-via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1}
} else {
  error "pin_access: unknown mode $mode"
}

# LIBRARIES
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(CELL_LEF)

set db [ord::get_db]
set master [$db findMaster $cell]
if {$master == "NULL"} {
  error "pin_access: no macro $cell in $::env(CELL_LEF)"
}
set inverter [$db findMaster sg13g2_inv_1]
set site [$master getSite]
if {$site == "NULL"} {
  error "pin_access: macro $cell has no site"
}

set inputs {}
set outputs {}
foreach mterm [$master getMTerms] {
  if {[$mterm getSigType] != "SIGNAL"} {
    continue
  }
  if {[$mterm getIoType] == "OUTPUT"} {
    lappend outputs [$mterm getName]
  } else {
    lappend inputs [$mterm getName]
  }
}
if {[llength $inputs] + [llength $outputs] == 0} {
  error "pin_access: macro $cell has no signal pins"
}

# NETLIST
# Each instance sits between two inverters, the left one driving every input and the
# right one loading every output.
set cases {}
set netlist [open top.v w]
puts $netlist "module top ();"
for {set offset 0} {$offset < $offsets} {incr offset} {
  foreach orient $orients {
    set name u${offset}_$orient
    lappend cases $name $offset $orient
    set connections {}
    foreach pin $inputs {
      lappend connections ".$pin\(${name}_in\)"
    }
    foreach pin $outputs {
      lappend connections ".$pin\(${name}_out\)"
    }
    puts $netlist "  wire ${name}_in, ${name}_out;"
    puts $netlist "  sg13g2_inv_1 ${name}_l (.A(), .Y(${name}_in));"
    puts $netlist "  $cell $name ([join $connections {, }]);"
    puts $netlist "  sg13g2_inv_1 ${name}_r (.A(${name}_out), .Y());"
  }
}
puts $netlist "endmodule"
close $netlist
read_verilog top.v
link_design top
puts "pin_access: cases [expr {[llength $cases] / 3}]"

# FLOORPLAN
# The period is where site edges and Metal2 tracks meet again (3.36 um). Each case has a slot
# of whole periods, so the offset alone sets how the cell lies on the tracks.
proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set width [$master getWidth]
set inverter_width [$inverter getWidth]
set period [expr {$site_width * $metal2_pitch / [gcd $site_width $metal2_pitch]}]
if {$period / $site_width != $offsets} {
  error "pin_access: $offsets offsets do not cover a period of $period dbu"
}
set used [expr {$period + $offsets * $site_width + $width + $inverter_width}]
set slot [expr {$period * int(ceil($used / double($period)))}]
set die_width [expr {$offsets * $slot / 1000.0}]
set die_height [expr {9 * $row_height / 1000.0}]
initialize_floorplan -die_area "0 0 $die_width $die_height" -core_area "0 0 $die_width $die_height" \
  -site [$site getName]
source $platform/make_tracks.tcl

set block [ord::get_db_block]
set tracks [[$block findTrackGrid [[$db getTech] findLayer Metal2]] getGridX]
if {[lindex $tracks 0] % $metal2_pitch != 0 || [lindex $tracks 1] - [lindex $tracks 0] != $metal2_pitch} {
  error "pin_access: Metal2 tracks are not on a $metal2_pitch dbu grid from 0"
}

# PLACEMENT
# Flipped orientations go in flipped rows (odd rows are MX), with an empty row between.
set rows {R0 2 MX 3 MY 6 R180 7}
foreach {name offset orient} $cases {
  set x [expr {$offset * $slot + $period + $offset * $site_width}]
  set y [expr {[dict get $rows $orient] * $row_height}]
  foreach {suffix dx} [list _l -$inverter_width "" 0 _r $width] {
    set inst [$block findInst $name$suffix]
    $inst setOrient $orient
    $inst setLocation [expr {$x + $dx}] $y
    $inst setPlacementStatus FIRM
  }
}

# ROUTING
# The router reports every instance pin without an access point as DRT-0073 and then stops
# with that code. Only this stop is caught, so the runner can tell it from any other error.
set_routing_layers -signal Metal2-Metal5
global_route
if {[catch {detailed_route {*}$route_options -output_drc drc.rpt -verbose 0} message]} {
  if {$message != "DRT-0073"} {
    error $message
  }
  puts "pin_access: stopped on DRT-0073"
} else {
  puts "pin_access: violations [detailed_route_num_drvs]"
}
