# POST_CTS_TCL hook: the domino cells (every instance of a cell of the library,
# block/idom_cells.tcl) are dont_touch again for every later step (see pre_cts.tcl).
source [file join [file dirname [info script]] idom_cells.tcl]
idom_dont_touch 1
