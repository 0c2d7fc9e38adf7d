# global_connect in the final report leaves dont_touch instances unconnected to the
# supply nets, so dont_touch is lifted from every instance once routing is done.
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
  }
}
