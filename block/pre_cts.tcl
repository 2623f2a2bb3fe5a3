# PRE_CTS_TCL hook: clock tree synthesis must connect the clock pin of each domino cell to a
# leaf of the tree (repair_clock_inverters and clock_tree_synthesis disconnect and reconnect
# sink pins), which it refuses on a dont_touch instance. The domino cells (every instance of a
# cell of the library, block/idom_cells.tcl) are released for the CTS step only;
# block/post_cts.tcl sets dont_touch again before routing. During this step the resizer still
# cannot swap them (DONT_USE_CELLS and a footprint of their own).
source [file join [file dirname [info script]] idom_cells.tcl]
idom_dont_touch 0
