# POST_CTS_TCL hook: the domino cells are dont_touch again for every later step (see pre_cts.tcl).
set_dont_touch [get_cells {u_ao*}]
