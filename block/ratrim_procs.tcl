# Instances named by RATRIM_KEEP, as glob patterns on the flat instance name
proc ratrim_kept_insts {} {
  set kept {}
  foreach inst [[ord::get_db_block] getInsts] {
    foreach pattern $::env(RATRIM_KEEP) {
      if { [string match $pattern [$inst getName]] } {
        lappend kept $inst
        break
      }
    }
  }
  return $kept
}

proc ratrim_dont_touch { on } {
  set kept [ratrim_kept_insts]
  if { [llength $kept] == 0 && [llength $::env(RATRIM_KEEP)] > 0 } {
    error "ratrim: no instance matches RATRIM_KEEP ($::env(RATRIM_KEEP))"
  }
  foreach inst $kept {
    $inst setDoNotTouch $on
  }
  puts "ratrim: dont_touch [expr {$on ? {set on} : {lifted from}}] [llength $kept] instances"
}

# The one hold repair, with the variant's allowed cells and every other buffer dont_use.
# Writes the inserted instances to ratrim_hold_inserted.txt in the results folder.
proc ratrim_hold_repair {} {
  set patterns $::env(RATRIM_HOLD_CELLS)
  if { [llength $patterns] == 0 } {
    error "ratrim: RATRIM_HOLD_CELLS is empty; give cells or none"
  }
  set record [open $::env(RESULTS_DIR)/ratrim_hold_inserted.txt w]
  if { $patterns eq "none" } {
    puts "ratrim: hold repair none"
    close $record
    return
  }

  # ALLOWED SET
  set allowed {}
  foreach pattern $patterns {
    set cells [get_lib_cells -quiet */$pattern]
    if { [llength $cells] == 0 } {
      error "ratrim: no Liberty cell matches $pattern"
    }
    foreach cell $cells {
      lappend allowed [get_name $cell]
    }
  }
  set allowed [lsort -unique $allowed]

  set barred {}
  foreach cell [get_lib_cells */*] {
    if { [get_property $cell is_buffer] && [lsearch -exact $allowed [get_name $cell]] < 0
         && ![get_property $cell dont_use] } {
      lappend barred $cell
    }
  }
  foreach name $allowed {
    unset_dont_use [get_lib_cells */$name]
  }
  if { [llength $barred] > 0 } {
    set_dont_use $barred
  }

  set before [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set before [$inst getName] 1
  }

  # REPAIR
  # Buffer pruning is off for this call alone. Off ahead of the flow's combined call it
  # made RepairSetup segfault, with kit cells only too.
  puts "ratrim: hold repair begins, allowed [join $allowed { }]"
  set_opt_config -disable_buffer_pruning true
  repair_timing -hold -hold_margin $::env(RATRIM_HOLD_MARGIN) -verbose
  set_opt_config -disable_buffer_pruning false
  puts "ratrim: hold repair ends"

  set_dont_use [get_lib_cells */ratrim_*]
  if { [llength $barred] > 0 } {
    unset_dont_use $barred
  }

  # The inserted cells are kept from here on, so the setup repair after global
  # routing cannot take them out again.
  foreach inst [[ord::get_db_block] getInsts] {
    if { ![dict exists $before [$inst getName]] } {
      puts $record "[$inst getName] [[$inst getMaster] getName]"
      $inst setDoNotTouch 1
    }
  }
  close $record
}
