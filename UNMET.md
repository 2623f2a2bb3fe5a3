# UNMET

Every figure not yet met and every cell, row, view, corner, check and fault of the
specification not yet built, each with its reason. CI prints this file on every run. No
release is cut while it holds a row.

## Cells and rows not built

| item | reason |
|---|---|
| drives other than 1 | not built: the single-rail generator draws the output inverter's PMOS in one to four fingers and every other device in one finger; the dual-rail generator also draws the foot and the bottom (A-level) devices in one or two fingers; no drive 2 or 4 cell is described, and a stronger output NMOS would need fingers neither draws yet |
| the slices: Metal2 bit lines and the Metal3 clock spine across a slice row | not drawn: the slice form of every row cell and slice rows [end-cap, slices, end-cap] are built and gated (`slices/`, README "Slices, end-caps and slice rows"), and the pin-access gate (`signoff/access.py`) reaches every signal pin of a row cell from a Metal2 line or the Metal3 clock spine, but no slice row carries its bit lines and clock spine yet |
| views of the slice forms and of the end-cap (LEF, Liberty, Verilog) | not built: the macro's placement flow, which would read them, is not started; the slice form's timing is taken to be its row form's (same devices and wiring, no taps), not characterised on its own. The end-cap's schematic is in the library CDL (`views/idom.cdl`); the slice forms' derived schematics are in `build/slices/` only |
| the 8:1 serialiser + PRBS macro | not started |
| the next release | not started |

## Figures not met

| item | reason |
|---|---|
| speed aim of `idom_ao32_1` (issue 6) at typ_1p20V_25C and slow_1p08V_125C | not met at slow, met at typ: data->Y worst (A3) 0.1749 ns at typ and 0.2690 ns at slow (input slew 0.0966 ns, load 0.0234 pF) is 0.500 and 0.508 x the worst arc of sg13g2_a221oi_1 (0.3498 / 0.5294 ns; the aim is 0.5 x, 0.1749 / 0.2647 ns): 4.3 ps over at slow, at the limit at typ. The data-pin capacitance term passes (1.682 fF on A1 beside the kit cell's least 2.856 fF at typ). Before this issue's resize: 0.2749 / 0.4339 ns (0.786 / 0.820 x). The evaluation devices and the foot fill the NMOS band and the output PMOS fingers the PMOS band; a fourth output finger gave nothing in the schematic-level study (its load on DYN takes back what it gives Y); the slowest input is the bottom one of the three-device stack. Figures: reports/speed.md (make compare at ef8810b; the same figures as at 0f2d47b) |
| speed aim of `idom_mux4_1` (issue 6) at typ_1p20V_25C and slow_1p08V_125C | not met at typ, met at slow: data->Y worst (D0) 0.1580 ns at typ and 0.2408 ns at slow is 0.501 and 0.500 x the worst arc of sg13g2_mux4_1 (S0 fall through its select decode, 0.3152 / 0.4819 ns; the aim is 0.1576 / 0.2410 ns): 0.4 ps over at typ. The data-pin capacitance term passes (1.684 fF on S1 beside the kit cell's least 2.760 fF at typ). Same sizes and limits as `idom_ao32_1`, four output fingers. Figures: reports/speed.md (make compare at ef8810b; the same figures as at 0f2d47b) |
| `idom_dff_1` hold time and data-pin capacitance beside the kit flop | not met (no limit of the specification, reported for a library user): at typ hold_rising of D is +39.6 / +10.9 ps (D rising / falling, fastest slews) where sg13g2_dfrbpq_1's is -58.7 / -34.2 ps, growing to about 1 ns with a 2.5 ns data slew; the D pin is 6.28 fF against the kit flop's 1.41 fF rise capacitance (about 4.5 x): D drives the master transmission gate directly, with no input inverter, and the gate's devices are as wide as the latches'. CLK->Q (253.3 / 224.5 ps typ, 386.9 / 336.3 ps slow, at the kit's table point), setup, leakage and area (29.03 um2 against 48.99) are at or below the kit flop's; the clock pin is 2.61 fF against the kit flop's 2.97 / 2.54 fF (rise / fall). Figures: build/lib/idom_{typ_1p20V_25C,slow_1p08V_125C}.lib of the build of issue 9's commit (`make char`), views/ holds the same files; the kit's from its Liberty. |

## Views and corners not built

| item | reason |
|---|---|
| one-page datasheet per cell | not written yet |
| choice of the parked clock state for standby (high or low) | the leakage tables (`reports/idom_ao32_1_leakage.md`, `reports/idom_mux4_1_leakage.md`, `reports/idom_xor2_1_leakage.md`, `make char-reports` at ef8810b) give both, in pW, CLK low / CLK high. With every input low (the state a domino chain parks in) CLK low leaks less for each of the three cells in each corner there (e.g. `idom_xor2_1` 360.8 / 425.2 at typ_1p20V_25C, 2587.4 / 2697.2 at slow_1p08V_125C, 19361.1 / 20448.4 at tt_1p20V_125C). The mean over the legal input states (32, 80 and 9 per clock level) gives no one answer: at typ CLK low leaks less for all three (`idom_ao32_1` 189.1 / 252.3, `idom_mux4_1` 242.9 / 324.3, `idom_xor2_1` 381.6 / 503.4); at slow CLK high leaks less for all three (1344.1 / 1096.2, 1774.5 / 1441.6, 2711.1 / 2667.7); at tt_1p20V_125C CLK high leaks less for `idom_ao32_1` and `idom_mux4_1` (10179.8 / 8543.1, 13400.4 / 11483.3) but CLK low for `idom_xor2_1` (20591.1 / 21296.1). The choice is for the whole library and macro and waits for the sequential cells |
| corners other than typ_1p20V_25C and slow_1p08V_125C in CI | by design only two corners run in CI; `make corners` builds the fast corner; the 1.50/1.35/1.65 V corners of the kit are not built |

## Checks and views of the spine not met or not built

| item | reason |
|---|---|
| the end-cap's own LVS, alone | not run: an end-cap alone has no label that could name its substrate port (the kit's LVS deck names no substrate net from a text; `VNB` has nothing to carry a label), so the kit's strict top-port check fails it. Its LVS runs in the slice rows (`slices/longest.py`, every row cell's longest row), and its damage list there (`tests/cases/slice_faults.yaml`). |
| slice rows beside kit rows in a block | not built in a block: `slices/row.py` `beside_kit_row` and `tests/test_slices.py` hold the template's spacing (`Template.kit_row_gap`) on a small layout (one slice row beside three kit cells). Where a slice row shares its ground rail with a kit row, its end-caps' p-taps merge with the kit row's p-tap under that rail and the substrate is one net, so each ptap1 has both terminals on the ground net and the kit's LVS drops it: a block schematic must leave those devices out (found during issue 8). |
| the slice form after RC extraction | not run: the slice form's function check (`slices/function.py`) runs on Magic's C netlist only; the row form has an RC smoke run as well (`build/extract/<cell>.rc_smoke.txt`), the slice form none. |
| the kit's DRC on NW.b1 between a slice row's NWell and a kit cell's | not a gate: with a slice row's end-cap one site closer to a kit cell than `Template.kit_end_gap` (2.40 um), the two NWells are 1.44 um apart, below NW.b1 (1.80 um, different nets), and the kit's DRC reported no item (`tests/test_slices.py::test_slice_row_end_beside_kit_cells`, run during issue 8). Read, not verified: the deck's NW.b1 compares the nets' properties, which unlabelled nets lack. The template's spacing is held by the test's own geometry check and by LVS at abutment, not by DRC. |
| DRC sees a removed contact (fault `<cell>.contact_removed_drc`, on the pin named by the cell's `faults.contact_removed`) | listed miss: the kit's DRC deck has no rule that a missing contact breaks; LVS catches the same fault (`<cell>.contact_removed_lvs`). The fault stays in `tests/cases/faults.yaml` as an expected miss. |
| the cell's own LVS sees two ports swapped on the `.SUBCKT` line (fault `<cell>.port_swap_cell_lvs`, the pair of the cell's `faults.port_swap`; and the deliberate bug `tests/bugs/outputs_swapped.idom_xor2_1.schematic.patch`, Y and Y_N exchanged) | listed miss: run_lvs.py matches the top cell's ports by name, so the order on the top `.SUBCKT` line is never compared; the LVS of the abutment array (a parent that instantiates the cell by position) catches it (`<cell>.port_swap_parent_lvs`; for the outputs-swapped bug, `tests/test_structure_bugs.py`, which also has the structure check fail its `ports` term on the damaged schematic and records that the cell's own LVS passes). Stays in the fault list as an expected miss. |
| data-pin capacitance of a dual-rail cell in the second output's states | not measured: a data pin's Liberty `capacitance` (the mean of the measured rise and fall, char/liberty.py `pin_capacitance`), and so the data-pin term beside the kit cell in reports/speed.md, is measured with the rise during evaluation in the pin's data-arc state of the first output only (char/benches.py `pin_cap`: for `idom_xor2_1` Y switches; the pin's data-arc state of Y_N, where Y_N switches, is not run). The figure depends on the pin and its state: at typ B 2.507 fF and B_N 2.917 fF (reports/idom_xor2_1_compare.md), each in its own first-output state; whether the second output's states give a larger figure is not known (the largest, A 2.958 fF, is 0.58 x the kit cell's least 5.136 fF). |
| the flop's committed reports (char, leakage, comparison with sg13g2_dfrbpq_1) | not written: `make char-reports compare` writes the domino cells' reports only; the flop's figures are in the Liberty views (every table), its method in char/README.md "Flip-flops"; the comparison with the kit's flop is in this file's figures table above and in the central-cell table of issue 10, not built. |
| the fault list on the flop: Activ spacing and inner-node cut | listed misses, the damage cannot be planted: `activ_space_5nm_below_rule` / `activ_space_at_rule` find no facing Activ pair in the flop's dense strips with room for their extension, and `inner_node_cut` traces a node's gates from pin labels while the flop's inner nets lie between gates driven by inner nets (`tests/test_dff_faults.py`, xfail with these reasons). Every other cell fault of `tests/cases/faults.yaml` runs on the flop and is caught (or is the list's own expected miss). |
| the flop's slice form after extraction | not run: the slice form of `idom_dff_1` passes the slice-row gate (DRC with latch-up, LVS, template), but the function check after extraction runs on its row form only (`build/extract/idom_dff_1.seq_function.txt`); `slices/function.py` drives the domino cells' function bench. |
| the flop's own layout bug patch | the deliberate bug of issue 9 (the slave latch's clock phases swapped) is a schematic patch (`tests/bugs/slave_phases_swapped.idom_dff_1.schematic.patch`, caught by LVS, by the schematic-description comparison, and on a damaged extracted netlist by the function check); no layout patch of `pcells/dff.py` draws the same swap |
| repeated code added by issues 8 and 9 | not refactored: `duplicates --change` lists 19 pairs against 733169d, among them extract/device_check.py beside extract/structure.py (netlist parsing), the flop's Liberty writer beside the domino writer in char/liberty.py, char/seq.py's task assembly beside char/characterize.py, extract/magic_extract.py's flop check beside its domino check, and DffCell's file properties repeating Cell's in cells/describe.py; found at the end of the session, left for the next |
| CI of the tip of main | the clean-clone `.ci/run` of 6131f67 was still in its test stage at the end of the session (log /work/ci12.log on that machine); the last commit (worker counts of tests/test_slices.py read from the core count) has had no clean-clone run; issue 9 is not marked resolved |
| a random draw of faults (score, run at review with a new seed) | not built; only the fixed list runs. |
| charge-sharing bench: its discharge cycle keeps the input rules | not met: before the judged cycle the bench raises every data input at once in one evaluation (every inner node discharged, the worst case for the droop); for `idom_mux4_1` (four selects high) and `idom_xor2_1` (both inputs of each pair high) that state breaks the cell's input rules, which the descriptions say no characterised state uses. Legal cycles reach the same starting state (the mux: every data input high and no select, one cycle; the XOR: A alone, then A_N alone, two cycles, each inner node then held only by its capacitance); the bench does not use them yet. The judged cycle itself uses legal patterns only. Found during issue 7 (noted in `reports/idom_xor2_1_char.md`), not changed. |
| Liberty: the tables of `idom_xor2_1`'s two outputs exchanged | not caught by a test: the two rails are drawn as mirror images and their arcs agree within about 1 % at the table point of reports/speed.md (reports/idom_xor2_1_compare.md, `make compare` at ef8810b: every data pin's rise to Y against its rise to Y_N, and the clock arcs, at both corners; the largest difference 1.04 %, B_N at slow, 0.1653 ns to Y against 0.1636 ns to Y_N; the other table entries are not compared in a report), inside the independent resimulation's tolerance, so Y's tables written under Y_N would pass it. Each output pin's `function` is checked against its rail's (tests/test_char_build.py), and a swap of the outputs' nets is caught by LVS (the block's planted swap, `tests/test_block_signoff.py`). |
| block: a dual-rail cell fed by another domino stage | not built: in the block `idom_xor2_1` (`u_xor0`) is only a first stage, fed by static complementary signals settled in precharge (A and B from kit launch flops, A_N and B_N from kit inverters of them: block/README.md); no domino cell of the block takes another domino stage's output. Its data arcs (reports/idom_xor2_1_compare.md, the Liberty) are characterised for the other use, a pin rising in evaluation with its pair low before (a pair arriving from a domino stage), which no block path and no test exercises; the block's paths use the clock arcs and the setup/hold checks. |
| block: parasitics per corner | the flow's OpenRCX extraction writes one SPEF, read for both STA corners; the platform has one RC set for all corners, so `block/setRC.tcl` gives both corners the same values. |
| block: fast corner | the block is timed at typ and slow only. |
| block: flow-log warnings | the flow's own logs are not read for warnings; the sign-off gates read DRC, LVS and STA evidence only. |
| block: dont_touch on the domino cells during CTS | lifted for the CTS step (CTS must reconnect each CLK pin to a clock-tree leaf) and set again after it; a CTS change of a domino cell in that window would not be refused. |
| block: the reset's arcs to the domino inputs | the launch flops' asynchronous reset-to-Q arcs are not timed (OpenSTA leaves them out by default: `report_checks -from rst_n` reaches no domino pin); a reset asserted during evaluation can lower a domino input then. The capture flops are in reset at the same time, so no wrong Y is taken; not checked by any gate. |
| block: hold of rising data | the hold of a rising domino input comes from our Liberty `hold_falling` only; no check of the block's own. The block's SDC domino setup check is stricter than the Liberty `setup_falling` (it also covers falling inputs), by design. |
| kit cells against the kit-shared template checks | `signoff.template_check.check_cell(..., project=False)` run over the 84 top cells of the kit's stdcell GDS (ports from the kit's CDL) on 2026-12-17 at commit ca419ec: 31 fail (pSD 16, NWell 15, taps 2, pins 2, rails 1), e.g. the kit's own flops and sg13g2_a21oi_1: the template's numbers are not the kit's for those cells. Their abutment with ours is judged by the kit-edge gate (`signoff/kit_array.py`: one edge of every kit edge group beside every row cell, upright and in rows mirrored about both rails, kit DRC), which found no kit edge that cannot abut ours; the template check itself is not a gate on kit cells. |
| IDOM in KLayout's library browser (GUI) | not exercised: `tests/test_klayout_load.py` runs the README's commands in batch mode (`-zz`) and checks that the autorun macro registers IDOM for the kit's technology (`Library.library_by_name("IDOM", "sg13g2")`, the lookup the browser makes) and that every PCell draws; no test opens the GUI (CI has no display). The PCells need PyYAML in KLayout's own Python (present on this kind of machine). |
| extraction with klayout-pex | the issue names klayout-pex (RC) or Magic; Magic 8.3.629 is used (`extract/`). klayout-pex installs only on Python 3.12 on this kind of machine, the project is Python 3.11. |
