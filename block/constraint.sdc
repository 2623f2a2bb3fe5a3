# Constraints of idom_block. Values are literal numbers; each one equals block/spec.yaml
# (tests/test_block_spec.py compares them). Units: ns, pF.
current_design idom_block

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

set_input_delay -max 0.8 -clock clk [get_ports {d[*] rst_n}]
set_input_delay -min 0.1 -clock clk [get_ports {d[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {d[*] rst_n}]

set_output_delay -max 0.8 -clock clk [get_ports {q[*]}]
set_output_delay -min 0.1 -clock clk [get_ports {q[*]}]
set_load 0.01 [get_ports {q[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.0 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 8 [current_design]

# Domino rule at each domino cell (its clock pin is on dclk = ~clk). Our Liberty gives each data pin a
# setup_falling and a hold_falling check for a rising input (it may rise until setup before CLK
# falls, and not rise again until hold after CLK falls). Inputs from flops can also fall, and a
# domino input must not fall while the cell evaluates, so the block adds, for every data pin:
#  * a data check: the pin settles (rising or falling) domino_check.setup before CLK rises, the
#    start of evaluation half a period after the launching clk edge;
#  * a data check: a falling pin holds until domino_check.hold after CLK falls (the rising case
#    is the Liberty's hold_falling check).
# OpenSTA times a data check as a zero-cycle check (setup against the CLK edge at or before the
# launch, hold one period before that); the multicycle paths move the setup edge to the CLK rise
# after the launch and the hold edge to the CLK fall of the launching edge. -fall_to clk (the
# only check captured by a falling clk edge is the data check's setup) and -fall_to <pin> (the
# Liberty checks constrain rising data only) keep the moves off every other check and path.
# The dual-rail XOR's four data pins (A, A_N, B, B_N) get the same checks: both pins of a pair
# are settled before CLK rises and neither falls before CLK has fallen.
# The pins of each domino instance come from the Liberty: its clock pin is the one marked
# `clock : true` (is_clock), its data pins are its other inputs.
foreach inst {u_ao0 u_ao1 u_ao2 u_mux0 u_xor0} {
  set ck [get_pins -of_objects [get_cells $inst] -filter "is_clock == 1"]
  foreach pin [get_pins -of_objects [get_cells $inst] -filter "direction == input && is_clock == 0"] {
    set_data_check -rise_from $ck -to $pin -setup 0.05
    set_data_check -fall_from $ck -fall_to $pin -hold 0.05
    set_multicycle_path -setup 1 -through $pin -fall_to [get_clocks clk]
    set_multicycle_path -hold -1 -fall_to $pin
  }
}
