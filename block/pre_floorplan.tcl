# PRE_FLOORPLAN_TCL hook of the flow: connect supplies first, then keep the explicitly
# instantiated domino cells away from the resizer. The clock inverter u_dclk is not dont_touch: CTS
# reconnects its input to the clock tree.
# (set_dont_touch before global_connect leaves VDD/VSS of those cells unconnected.)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells {u_ao*}]
