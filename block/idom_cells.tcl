# Sourced by the flow hooks (pre_floorplan.tcl, pre_cts.tcl, post_cts.tcl): the instances of
# the library's cells in the design that OpenROAD holds. The library's cells are the names in
# $::env(IDOM_CELLS), every line of cells/list.txt (block/area.mk passes them, block/config.mk
# exports them); no cell is named here.
proc idom_instances {} {
  if {![info exists ::env(IDOM_CELLS)] || [llength $::env(IDOM_CELLS)] == 0} {
    error "IDOM_CELLS is not set: block/area.mk passes the cells of cells/list.txt"
  }
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $::env(IDOM_CELLS) [[$inst getMaster] getName]] >= 0} {
      lappend out $inst
    }
  }
  return $out
}

# dont_touch on (1) or off (0) for every instance of the library's cells; prints how many
proc idom_dont_touch {on} {
  set n 0
  foreach inst [idom_instances] {
    $inst setDoNotTouch $on
    incr n
  }
  puts "idom: dont_touch $on on $n instance(s) of the library's cells"
}
