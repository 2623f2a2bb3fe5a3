# PRE_CTS_TCL hook: clock tree synthesis must connect the CLK pin of each domino cell to a
# leaf of the tree (repair_clock_inverters and clock_tree_synthesis disconnect and reconnect
# sink pins), which it refuses on a dont_touch instance. The domino cells are released for the
# CTS step only; block/post_cts.tcl sets dont_touch again before routing. During this step the
# resizer still cannot swap them (DONT_USE_CELLS and a footprint of their own).
unset_dont_touch [get_cells {u_ao*}]
