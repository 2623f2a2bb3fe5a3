# block/ — a routed block that uses the library's domino cells

`idom_block` (src/idom_block.v) puts explicitly instantiated domino cells of our library between
flip-flops: three AO32 gates (`u_ao0..2`, idom_ao32_1), one one-hot 4:1 mux (`u_mux0`,
idom_mux4_1) and one dual-rail XOR2 (`u_xor0`, idom_xor2_1), so that the routed block holds every
domino cell of `cells/list.txt`. The 21 launch flops (`d_r`, `u_dr0..u_dr20`) and the 6 capture
flops (`q_r`, `u_qr0..u_qr5`) are the library's retiming flop idom_dff_1 (kind static_dff),
instantiated in the source: rising clk, no reset. They hold data, not control: after a reset
they hold some data word, which the domino cells evaluate and the capture flops sample like any
other, and no input rule of a domino cell depends on it. The 2-bit counter `cnt` and the one-hot
select register `sel_r` stay the kit's reset flops (synthesised, sg13g2_dfrbpq_1): the mux's
one-hot rule needs `sel_r` at 0001 from the reset on, and idom_dff_1 has no reset. It runs through
OpenROAD-flow-scripts (platform ihp-sg13g2) to GDS, then through the kit's DRC and LVS decks and
OpenSTA in both CI corners.

The block's design inputs (src/idom_block.v, spec.yaml, constraint.sdc) are a user design: they
name the cells and instances they use. Everything else here reads the library from
`cells/list.txt` and the cell descriptions (`cells.describe`): which instances are domino cells
(the instances of a cell of the list), their data pins, clock pin and outputs (the description's
inputs, clock, outputs: one for a single-rail cell, two for the dual-rail XOR), the cells kept
from the resizer (every cell of the list).

    make block            # flow + DRC + LVS + STA, outputs in build/block/
    make check            # tests/test_block_*.py assert the verdicts (and the planted misses)

tests/test_block_cells.py checks that every cell of cells/list.txt has an instance in the routed
netlist (6_final.v), and that the mux's selects and the XOR's dual-rail pairs keep the cells'
input rules in the block's logic (an iverilog simulation of the source, see below).

Inputs from other areas: build/lef/idom.lef, build/lib/idom_typ_1p20V_25C.lib,
build/lib/idom_slow_1p08V_125C.lib, build/gds/<cell>.gds of every row cell of cells/list.txt
(ROWCELLS of the top Makefile: the domino cells and the sequential cells),
build/cdl/idom.cdl (the library CDL: every cell's hand-written schematic).

## Circuit and clocking

    d[14:0]  --> 15 launch flops d_r[14:0] (idom_dff_1, rising clk, no reset) --> A1 A2 A3 B1 B2 of u_ao0..2
    d[18:15] --> 4 launch flops d_r[18:15] (rising clk) --> D0..D3 of u_mux0
    cnt (2-bit counter, kit reset flops, rising clk) --> decode 1 << cnt --> 4 select flops sel_r (kit reset flops, rising clk) --> S0..S3 of u_mux0
    d[20:19] --> 2 launch flops d_r[20:19] (rising clk) --> A, B of u_xor0
                 d_r[19] --> u_xinv_a (kit sg13g2_inv_1) --> A_N of u_xor0
                 d_r[20] --> u_xinv_b (kit sg13g2_inv_1) --> B_N of u_xor0
    clk --> u_dclk (kit sg13g2_inv_2) --> dclk --> CLK of u_ao0..2, u_mux0 and u_xor0
    Y of u_ao0..2, u_mux0, Y and Y_N of u_xor0 --> 6 capture flops q_r (idom_dff_1, rising clk, no reset) --> q[5:0]

The mux's selects are one-hot by construction: a registered decode of a 2-bit counter. `cnt`
counts 0, 1, 2, 3, 0, ... and `sel_r <= 4'b0001 << cnt`, so `sel_r` is the decode of the
counter's previous value. Chosen over a 4-bit ring counter because the decode of any value of
`cnt` has exactly one bit high: no state of the counter, wrong or not, can give two selects,
whereas a ring counter stays one-hot only as long as its state was one-hot to begin with. In
reset both are reset: `cnt` to 00 and `sel_r` to 0001, the decode of 00 (synthesis makes the
set bit a reset flop between two inverters), so exactly one select is high in every cycle,
reset included; after the release `sel_r` holds 0001 one more cycle and then rotates
0010, 0100, 1000, 0001. The decode is registered: the four selects come straight from kit flops
clocked on the rising clk, so they change only then, during the precharge (timed as every other
domino input, below), and no glitch of the decode logic reaches the mux. The reset is
asynchronous: asserting it moves the select flops to 0001 at once, whenever it comes
(constraint.sdc launches rst_n 0.1..0.8 ns after the rising clk, in precharge, but the sign-off
STA does not time the flops' reset-to-Q arcs: OpenSTA leaves preset/clear arcs out by default,
so no path runs from rst_n to a domino pin). A reset asserted during an evaluation can at worst
give a wrong Y in that evaluation, which the capture flops (no reset) take as one wrong data
word, as they take whatever the launch flops held; the selects stay one-hot throughout. tests/test_block_cells.py simulates the source with the cells' Verilog models
(iverilog, fixed seed, 80 cycles, a reset at the start and one after 40 cycles): at every sample
while the mux's CLK is high at most one select is high (in fact one is), none is unknown, and
each select is seen passing its data to Y; planted copies of the source with a reset value or a
decode that sets two selects fail. That is the logic of the source, not of the routed netlist.

The XOR's inputs are complementary static signals settled before evaluation: A is a launch
flop's output d_r[19] and A_N a kit inverter of it (u_xinv_a), likewise B and B_N, so u_xor0 is
a first-stage dual-rail gate fed from static logic, not from other domino gates. Its
description's input rule (cells/idom_xor2_1/cell.yaml, `input_rules.dual_rail`) asks that, while
CLK is high, exactly one of each pair is high (both high is illegal: both rails could discharge;
both low is a pair not yet arrived, and neither rail evaluates). Inputs from another domino stage
keep it by being low in precharge and one of each pair rising in evaluation. These inputs keep
it differently: one of each pair is high in precharge too, which is harmless because the foot
is off while CLK is low (nothing evaluates; the tree only carries the precharge onto the inner
nodes), and both change only at the rising clk, during precharge, like every other domino
input here. The sign-off STA times both pins of each pair with the domino checks below (settled
`domino_check.setup` before CLK rises, a falling pin not before `domino_check.hold` after CLK
falls, and our Liberty's setup_falling / hold_falling), so during the whole evaluation A_N is
the settled inverse of A: exactly one of each pair is high, and exactly one of Y, Y_N rises.
The inverter's delay shows only in precharge, where a pair may be briefly both high or both
low while the foot is off. Both outputs go to capture flops, so both rails are timed (a setup
and a hold path from every data pin and from CLK to Y and to Y_N, block/sta.py) and routed
(LVS). tests/test_block_cells.py checks it in the same iverilog simulation (the data inverters
as zero-delay stand-ins): at every sample while the XOR's CLK is high each pair is
complementary and none unknown, Y and Y_N are complementary and equal to the cell's
functions, and in precharge both are 0; every one of the four complete input patterns is seen
evaluated. Planted copies of the source with A_N tied to the flop's Q instead of its inverse,
or with B_N the inverse of A's flop, fail.

A footed domino gate precharges Y to 0 while its CLK is low and evaluates while CLK is high. Its
data inputs may only rise while CLK is high: a falling input during evaluation can discharge
the dynamic node wrongly and nothing recharges it before the next precharge. A library user
therefore clocks it so that its inputs change only during precharge. Here every flop is
clocked on the rising edge of `clk`, and the domino cells on `dclk = ~clk`:

| time (period T = 4 ns)   | clk  | dclk | what happens                                             |
|--------------------------|------|------|----------------------------------------------------------|
| 0 (clk rises)            | 1    | 0    | dclk falls: Y precharges to 0; capture flops sample Y of the last evaluation; launch flops change the domino inputs |
| 0 .. T/2                 | 1    | 0    | precharge; the inputs settle                             |
| T/2 (clk falls)          | 0    | 1    | evaluation: Y of an AO32 rises if A1&A2&A3 or B1&B2, Y of the mux if Si&Di for its one high select Si |
| T (clk rises)            | 1    | 0    | capture flops sample Y (end of evaluation), Y precharges |

So the inputs are launched at the falling edge of the domino clock and Y is captured at the end
of the evaluation phase, which is the same clk edge. The timing checks that follow from this,
all timed by the sign-off STA (block/sta.py):

* our Liberty's checks on each data pin (rising data, related to CLK): `setup_falling` (the
  input may rise until its setup time before CLK falls) and `hold_falling` (it does not rise
  again until its hold time after CLK falls);
* domino setup, from constraint.sdc: each data pin settles, rising or falling,
  `domino_check.setup` before dclk rises (a `set_data_check` from CLK rise, half a period after
  the launch). Inputs from flops can fall, and a domino input must not fall while the cell
  evaluates, so the block asks more than the Liberty's setup_falling;
* domino hold for a falling input, from constraint.sdc: it falls no earlier than
  `domino_check.hold` after dclk falls (a `set_data_check` from CLK fall to the falling pin);
* OpenSTA times a data check as a zero-cycle check. `set_multicycle_path -setup 1 -through <pin>
  -fall_to clk` and `set_multicycle_path -hold -1 -fall_to <pin>` move its edges to the ones
  above. `-fall_to clk` touches only the data check's setup (the only check captured by a falling
  clk edge) and `-fall_to <pin>` only the falling-data check (the Liberty checks constrain
  rising data), so no other check or path moves;
* evaluation to capture: clk falls -> dclk rises -> CLK->Y (rise) -> capture flop D before the next
  rising clk (a clock-as-data path: OpenSTA reports it from the clock source);
* precharge race (hold of the capture flop): clk rises -> dclk falls -> CLK->Y (fall) must come
  after the capture flop's hold time;
* flop -> data pin -> Y -> capture flop, as an ordinary single-cycle path (for the XOR: each
  of its four data pins to Y and to Y_N, and A_N / B_N through their kit inverters).

The flow's hold repair puts delay cells (`sg13g2_dlygate4sd3_1`) on the domino inputs when the
launch flop's clock-to-Q is shorter than the domino hold check needs (the mux's data and
select pins are data pins like the AO32's: each gets the same checks).

## Flow set-up (config.mk)

* `ADDITIONAL_LEFS`, `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` name the library's views,
  `ADDITIONAL_GDS` the GDS of every cell; `CORNERS = typ slow` makes every flow step read both
  corners (`TYP_LIB_FILES`, `SLOW_LIB_FILES`). area.mk passes the cell list as `IDOM_CELLS`
  and records what the flow was given (its `print-<VAR>`) in build/block/flow_vars.txt;
  tests/test_block_spec.py checks that every cell is there.
* `LAYER_PARASITICS_FILE = block/setRC.tcl`: per-corner `set_layer_rc` / `set_wire_rc`, the
  values of the platform's setRC.tcl (the platform has one set for all corners; spec.yaml says
  so). The flow's detail_place.tcl sources the platform's setRC.tcl itself as well; the values
  are the same.
* The library's cells are kept from synthesis and the resizer: area.mk passes every row cell
  (ROWCELLS: the domino cells and idom_dff_1) as `IDOM_CELLS`, `DONT_USE_CELLS += $(IDOM_CELLS)`
  (no cell of the library is ever inserted or swapped in, so synthesis maps cnt and sel_r to
  kit flops), a Liberty footprint of each cell's own, and dont_touch on every instance of a
  cell of the library (idom_cells.tcl) in pre_floorplan.tcl after `global_connect`. CTS must
  reconnect each domino clock pin and each idom_dff_1 clock pin (clock sinks) to a leaf of
  the clock tree, which it refuses on a dont_touch instance; pre_cts.tcl lifts dont_touch for
  the CTS step and post_cts.tcl sets it again for routing. The clock inverter u_dclk is not
  dont_touch (CTS clones it next to its sinks).
* Floorplan: die 150 x 150 um, core 100 x 100 um inside it (the power ring needs a core of 100
  um or more, 20 um inside the die).

## Sign-off

* DRC: signoff.drc.run_drc (kit run_drc.py, full rule set, `--no_density`) on 6_final.gds.
* LVS: signoff.lvs.run_lvs (kit run_lvs.py, `--run_mode=deep`, strict top ports) on 6_final.gds
  against build/block/lvs/idom_block.cdl = OpenROAD `write_cdl -include_fillers` of
  6_final.odb (the decap cells hold devices) + the kit's stdcell CDL + the library CDL.
  The flow's GDS carries pins on datatype 2 and labels on 25, which the deck reads as they are.
* STA: block/sta.py, one OpenSTA run with both corners, the routed netlist, constraint.sdc with
  propagated clocks, and the SPEF that the flow's OpenRCX extraction wrote (one extraction
  corner; the same SPEF is read for both corners). Verdict rules: see the docstring of sta.py;
  besides the domino checks it asks that the registers (the instances of the sequential cells)
  are spec `register_instances` and that our Liberty's setup_rising / hold_rising checks on
  each register's D show up in both corners.

spec.yaml holds every specification value; tests/test_block_spec.py compares it with
constraint.sdc, config.mk, setRC.tcl, the SDC the flow wrote (6_final.sdc) and what the flow
and the STA say they read.
