# PRE_FLOORPLAN_TCL hook of the flow: connect supplies first, then keep the explicitly
# instantiated domino cells (every instance of a cell of the library, block/idom_cells.tcl)
# away from the resizer. The clock inverter u_dclk is not dont_touch: CTS reconnects its input
# to the clock tree.
# (set_dont_touch before global_connect leaves VDD/VSS of those cells unconnected.)
source [file join [file dirname [info script]] idom_cells.tcl]
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
idom_dont_touch 1
