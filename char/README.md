# char/: simulation and characterisation

`make` (targets in `char/area.mk`) builds, for every cell of `cells/list.txt`, from its
description (`cells/<cell>/cell.yaml`), its extracted netlist `build/extract/<cell>.spice` and
its layout `build/gds/<cell>.gds`:

| output | made by | content |
|---|---|---|
| `build/char/<corner>/<cell>/results.json` | `python -m char.characterize --corner typ_1p20V_25C --corner slow_1p08V_125C --leakage-corner tt_1p20V_125C` | every measured figure of a cell at a corner, SI units (shape below) |
| `build/char/tt_1p20V_125C/<cell>/leakage.json` | the same run | standby leakage at tt 1.20 V 125 C (not a Liberty corner) |
| `build/char/tasks.tsv` | the same run | start, end and wall time of every task of the run |
| `build/lib/idom_<corner>.lib` | `python -m char.liberty`, then `python -m char.sta_check` | Liberty of every cell; the build stops if OpenSTA prints any line other than its report, if the pins or arcs it reads for a cell differ from those of the cell's description, or if our own read of the file finds an unknown attribute or a non-number |
| `build/verilog/idom.v` | `python -m char.verilog`, then `iverilog -g2005 -gspecify` | every cell's functional model `cells/<cell>/<cell>.v` with a specify block from the typ Liberty |
| `build/char/summary.json` | `python -m char.summary` | per cell: function, charge sharing, keeper, standby leakage |

`make char` builds these; `make corners` the fast_1p32V_m40C Liberty the same way (not in
CI).  `make char-reports` rewrites `reports/<cell>_char.md` and `reports/<cell>_leakage.md`,
`make compare` rewrites `reports/<cell>_compare.md` (each cell beside the kit cell its
description names as `counterpart`).  After a change of a layout or of char/, copy
`build/lib/idom_typ_1p20V_25C.lib`, `build/lib/idom_slow_1p08V_125C.lib` and
`build/verilog/idom.v` to `views/` and rerun `make char-reports`: the tests compare them.

No module here names a cell, a pin, a net, a device or a stack: pins, states and patterns come
from the description (`cells/describe.py`), the dynamic nodes from the circuit.

## Cells with several outputs

A cell may have several outputs (a dual-rail cell: two outputs, a true and a complement one,
each with its own dynamic node, keeper and inverter).  Every per-output figure is measured for each output
on its own rail (`Cell.rail_cell(output)`: that output's function, dynamic node, clock-arc
states, data-arc states, keeper state and charge-sharing patterns); a single-rail cell is its
own one rail, so its figures, Liberty text and reports are those of before.

- Per output (results.json `outputs.<output>`): clock arc (that rail's states), data arcs
  (pin -> that output, rise only, that rail's side inputs), VM of its inverter, keeper
  static and transient, charge sharing over that rail's patterns (droop of its dynamic
  node), setup_falling / hold_falling of each (data pin, output).  The other outputs are
  left unloaded on their own nets.
- Cell-wide: pin capacitances (a data pin rises at its data-arc state of the first output;
  the clock at `clock_cap_state`), leakage (every state; each output and its dynamic node
  checked; a state with the clock high and some output 0 is keeper-held and runs alone as a
  transient then an operating point), function (every output sampled and compared with the
  model), the model check (every output x in evaluation and 0 in precharge on
  `c.model_x_patterns()`).
- results.json: `cell`, `corner`, `axes`, `cap_slew_ns`, `pin_cap`, `leakage` (per state
  `{clock, pattern, outputs: {<output>: 0/1}, power_w}`), `function` (samples per pattern
  and output), `constraint_search`, `setup_falling` / `hold_falling` per data pin (entry-wise
  the larger over the outputs: `char.characterize.larger_constraint`), `area`, `netlist`,
  `cost`, and `outputs: {<output>: {dynamic, clk_arc, clk_arc_per_state, data_arcs, vm,
  keeper, droop, setup_falling, hold_falling}}` (one shape for every cell).
- Liberty: one output pin group per output (its rail's `liberty_function`, the clock arc, a
  rise-only arc from every data pin of its rail); each input pin's setup/hold tables are
  the larger of the outputs' entries (`char.liberty.input_constraint`); `leakage_power`
  per state with `when` over every input and the clock.  `char/sta_check.py` expects each
  output's arcs.  The Verilog specify block has `<clock> => <output>` and `posedge <pin> =>
  (<output> +: <pin>)` for every output.
- summary.json / reports: VM, charge sharing and keeper per output
  (`corners.<corner>.outputs.<output>`); the gate (`char/gates.py`) judges each output.
- Speed aim (`char/compare.py`): the worst data -> output arc over the outputs at the table
  point; the side-by-side comparison with the kit cell uses `ours_pin` -> the first output.

## Flip-flops (kind static_dff)

A cell of a sequential kind (`cells.describe.SEQ_KINDS`: `static_dff`, a rising-edge D
flip-flop, `DffCell`) is characterised by `char/seq.py`: `char/characterize.py` dispatches on
the kind (`cell_corner_tasks` for the domino kinds, `seq.seq_corner_tasks` for a flop; the
leakage-only corner `seq.seq_leak_task`) and runs its tasks in the same scheduler run; the
Liberty writer (`char/liberty.py`: `seq_cell_group`), the OpenSTA check (`char/sta_check.py`:
`expected_seq_arcs`) and the Verilog writer (`char/verilog.py`: `seq_specify`) each have a
branch for it.  A library without a flop is written byte for byte as before (no header line,
template or group of it).  Until the make flow lists the flop, `python -m char.seq CELL
NETLIST [--schematic] [--gds G] --corner ... [--leakage-corner ...] --out DIR` runs it alone
and writes DIR/<corner>/<cell>/results.json, DIR/<leakage corner>/<cell>/leakage.json,
DIR/tasks.tsv and DIR/lib/idom_<corner>.lib (a library of that one cell, checked by
`char.sta_check`; without --gds it has no `area`).

Benches (all from the description's pins: its data input, clock, output and supplies; deck
conventions of `char/benches.py`; every deck and every search start depends only on the
axes, the corner and runs already made in the same task, so a rerun gives the same tables):

- clock -> output (`clk_q_row`; `rising_edge`, `non_unate` as the kit's flops): 7 clock slews
  x 7 loads of `TIMING_DELAY_7x7ds1`; one session per clock slew runs the loads; each run
  clocks the flop three times (the first edge stores 0, the second a 1: `cell_rise`,
  `rise_transition`; the third a 0: `cell_fall`, `fall_transition`), the data pin moved by
  fast edges with 0.4 ns (slow corner 0.8 ns) of setup; the output level before each judged
  edge and at the end is checked.
- `setup_rising` / `hold_rising` of the data pin (`constraint_row`), `rise_constraint` (the
  data pin rising at the judged edge) and `fall_constraint` (falling), data slew x clock
  slew of `CONSTRAINT_4x4`, 1 fF (the least load) on the output.  Criterion (the one a
  characteriser's default push-out gives; it reproduces the kit's `sg13g2_dfrbpq_1` setup and
  hold tables to about 15 ps when run on the kit's netlist, see below): a run passes when
  the output ends at the value the edge must store (and is there 1/4 of the judged window
  before the end) and its clock -> output delay (clock 50 % to the output's last 50 %
  crossing in its final direction) is at most 1.1 x the delay of the same run with the data
  edge far away (its ramp `gap` = 0.4 ns, slow 0.8 ns, from the clock ramp: `far_offset`);
  it fails when the output ends wrong or between 10 and 90 % of VDD, or is pushed out
  further.  setup: x = (clock 50 %) - (data 50 %), the data pin moves from the stored value
  to the new one; hold: x = (data 50 %) - (clock 50 %), the data pin came to the value to
  store by a fast edge (setup `gap`) and leaves it x after the clock edge.  Every run starts
  with a fast clock pulse storing the old value.  Search (`edge_search`): the bracket is
  tested, never assumed (the first entry of a row from the far offset, which passes, down
  to its mirror, where the data edge falls on the wrong side; the later entries from the
  last entry extrapolated along the clock ramp, +-15 ps, widened and moved until one run
  passes and one fails, at most 12 moves and never past +-far), then bisection to 1 ps; at
  most 40 runs a search (counted, not timed); the passing end is written.  One session per
  (kind, data edge, data slew) runs the 4 clock slews.
- `min_pulse_width` of the clock (`pulse_width`; a `timing()` group with `related_pin` the
  clock, `rise_constraint` = the high pulse, `fall_constraint` = the low pulse, over the
  kit's `mpw_CONSTRAINT_4x4` clock-slew axis, as the kit's flops): the least pulse width
  (50 % to 50 %) with which the flop still stores a new value, for both values (high pulse:
  the master holds the new value, the pulse hands it to the slave; low pulse: the clock was
  high while the data pin moved, the pulse lets the master take it), the larger of the two.
  A pulse is never shorter than its ramps (slew/0.6: the ramps meet at the top); when that
  pulse works, the entry is its length (`floored` in results.json) -- the kit's tables have
  the same form: their entries at slews 0.516 ns and up are 1.65 x the slew.
- pin capacitance (`pin_cap`): charge from the pin's source over the 0.0966 ns ramp plus
  1 ns (slow 2 ns) / VDD, rise and fall; the data pin with the clock low (master open: the
  larger) and high, the clock with the data pin low and high; each of rise and fall the
  larger over the two states (`pin_figure`); `capacitance` the mean of rise and fall.
- leakage (`leakage`): every (clock, data, output) state, 8 (each reachable: the output
  holds the value of the last rising edge, the data pin may have moved since); one
  transient deck clocks every state into its own instance (own supply and sources), one
  operating-point deck starts every node at its level at the end of the transient
  (.nodeset); power = VDD x (current from VDD + from the high inputs); each state's output
  level is checked.  `leakage_power` per state with `when` over clock, data pin and output
  (the kit's form), `cell_leakage_power` their mean; also at the leakage-only corner
  (leakage.json, the shape of the domino cells').

results.json of a flop (SI units): `cell`, `kind`, `corner`, `axes` (those of every cell),
`mpw_axes` (`mpw_clk_ns`), `cap_slew_ns`, `criteria` (`pushout`, `search_tol_s`,
`constraint_load_pf`), `pin_cap` (per pin `{rise, fall, states}`), `leakage` (per state
`{clock, data, output, when, power_w}`), `clk_q` (`cell_rise`, `rise_transition`,
`cell_fall`, `fall_transition`: 7x7, slew x load), `setup_rising` and `hold_rising`
(`rise_constraint`, `fall_constraint`: 4x4, data slew x clock slew; `rise_detail`,
`fall_detail`: per entry the failing end, the runs, the reference and the passing delay),
`min_pulse_width` (`high`, `low`: per clock slew; `high_detail`, `low_detail`),
`constraint_search` (runs, entries, largest runs of one entry), `netlist`, `area`, `cost`.

Liberty: the cell group holds `area`, `cell_footprint`, `cell_leakage_power`, the states'
`leakage_power`, the supplies, the data pin (`setup_rising` and `hold_rising` groups), the
clock (`clock : true`, the `min_pulse_width` group), the output (`function : "IQ"`, the
`rising_edge` arc) and `ff (IQ, IQN) { clocked_on : <clock>; next_state : <the
description's function>; }`.  The library gets the `mpw_CONSTRAINT_4x4` template and the
criteria in its header.  OpenSTA must report exactly: clock -> output `Reg Clk to Q` (^ -> ^,
^ -> v), clock -> clock `width`, clock -> data `setup` and `hold` (both data edges).

Verilog: the flop's model has its own specify block (zero values, a notifier); the writer
replaces it with `(posedge <clock> => (<output> +: <data>)) = (rise, fall)` at index 3,3 (as
the domino arcs), `$setuphold(posedge <clock>, posedge|negedge <data>, setup, hold,
notifier)` at index 1,1 of each constraint table and `$width(posedge|negedge <clock>, ...)`
at index 1 of the pulse-width tables.

Checked by `tests/test_char_seq.py` (search, writers, OpenSTA, Icarus; no build) and
`tests/test_char_seq_independent.py` (own decks: one entry of each table type, setup, hold
and pulse width at the table value +-5 ps; reads the Liberty and results of
`$IDOM_SEQ_LIB` / `$IDOM_SEQ_CHAR`, default the build's).

The criterion against the kit: the setup/hold and pulse-width benches were run (during
issue 9, with a script outside the repository that wraps the kit's `sg13g2_dfrbpq_1` spice
netlist with RESET_B high as a cell of these pins; not committed, so these figures cannot be
re-made from here) at typ.  Ours vs the kit's Liberty, ns: setup_rising rise at data slew
0.0186, the four clock slews: 0.1246 0.0477 0.0063 -0.0364 vs 0.1125 0.0402 0.0016 -0.0369;
fall 0.1179 -0.0087 -0.0881 -0.1686 vs 0.1125 -0.0147 -0.0910 -0.1692; hold_rising rise
-0.0455 -0.0023 0.0285 0.0639 vs -0.0587 -0.0052 0.0267 0.0612; fall -0.0194 0.0781 0.1444
0.2169 vs -0.0342 0.0696 0.1347 0.2123; setup fall at data slew 2.5074 0.6201 0.4954 0.4187
0.3378 vs 0.6036 0.4899 0.4137 0.3335; hold rise at 2.5074 -0.285 -0.321 -0.299 -0.267 vs
-0.355 -0.330 -0.301 -0.260; min_pulse_width at clock slew 0.0186, high 0.0818 vs 0.0926, low
0.1248 vs 0.1311; clock -> Q at the table point 0.2449 / 0.2294 vs 0.2596 / 0.2468.

Run time (one flop, `python -m char.characterize --cell <flop> --corner typ_1p20V_25C
--corner slow_1p08V_125C --leakage-corner tt_1p20V_125C` on its extracted netlist, 8
workers, the machine shared with other work, load average about 7 before the start, this
change uncommitted): 69 tasks, 154.8 s wall, 1215.9 s of task time (typ 541 s, 796
setup/hold runs; slow 667 s, 802 runs), critical path 49.7 s (the slow hold row at data slew
2.5074 ns); share of the task time: setup/hold 81 %, clock -> output 10 %, pulse width 6 %,
leakage 2 %, pin capacitance 1 %.  On 3 workers (schematic): 350 s wall, 1046 s of task time.

## Scheduler, runner and netlist

- `char/scheduler.py`: one process runs every (cell, corner, bench) task of a build.  The
  number of workers is the number of cores this process may use, read at run time
  (`os.sched_getaffinity`, else `os.cpu_count`); `IDOM_JOBS` (a positive count) may lower it,
  never raise it.  Each worker drives one ngspice process at a time with one thread, so the
  runs in flight equal the workers.  A task starts when the tasks it reads are done; of the
  ready tasks the one heading the longest chain of expected cost starts first.  The first
  failing task fails the run (no new task starts; its key and error are reported).
- `char/spice.py`: one run folder per task under `build/char/runs/<cell>/<corner>/` with the
  kit's `.spiceinit` beside the deck, `set num_threads=1`, `PDK=ihp-sg13g2`.  `run_deck`:
  `ngspice -b`.  `Session`: `ngspice -p` (pipe mode) loads the circuit once and runs what it is
  sent (`alter` of a load or of the edge times, `tran`, `meas`), so a bench that runs one
  circuit many times pays the start-up once.  Results are `RESULT name value` lines; a
  non-zero exit, an ended session, any line with `Error`/`failed`/`Timestep too small`, a
  missing or non-numeric result raises.
- `char/netlist.py`: reads the port order from the `.subckt` line (it must hold the
  description's ports), turns M-lines into X-lines, sets `pre_layout=0` on every kit device of
  an extracted netlist, refuses other device models, unknown element lines, a missing
  `.ends`.  Each output's dynamic node is found as the gate net of the devices on that
  output pin (`Dut.dyn_of`; two outputs on one net are refused).  The
  schematic (`cells/<cell>/<cell>.cdl`) is loaded only by tests as a reference (with the
  model default `pre_layout=1`).

## Definitions

- Corners: typ_1p20V_25C `mos_tt` 1.20 V 25 C; slow_1p08V_125C `mos_ss` 1.08 V 125 C;
  fast_1p32V_m40C `mos_ff` 1.32 V -40 C; leakage also at tt 1.20 V 125 C.
- Slews 20-80 %, linear ramps of slew/0.6; delays 50-50 %.  Table axes are read from the kit's
  typ Liberty: `TIMING_DELAY_7x7ds1` (7 slews x 7 loads, used in full) and `CONSTRAINT_4x4`
  (4 x 4, used in full).
- Clock -> output (`combinational`, `positive_unate`), per output: inputs static at each of
  its rail's `clock_arc_states`, each table entry the largest over them.  One session per
  state and slew runs the 7 loads.
- Data pin -> output (`combinational_rise`), per output: clock high, the other inputs at the
  pin's `data_arcs` state of that output's rail.  One session per pin and slew runs the 7
  loads.
- `setup_falling` / `hold_falling` (rise_constraint, data slew x clock slew; the description's
  `constraints`): one bench gives both.  With s = (clock 50 % fall) - (data 50 % rise) and
  M(s) the largest output voltage of the run (1 fF load, max transient step 5 ps), setup is
  the least s with M(s) >= 0.9 VDD and hold the least -s with M(s) <= 0.1 VDD.  Each is found
  to a final bracket of 1 ps, the passing end written (`char/search.py`): the first run is at
  a predicted offset, Newton and secant steps find a failing and a passing run (a bracket is
  tested, never assumed), Brent's method closes it; the margin is taken on
  z = ln(M / (1.07 VDD - M)), on which both tails of M(s) are close to straight lines.  The
  predictions come from measurements already made: for the first pin of each
  `constraint_groups` group, from the data-arc delay and transition and the clock-fall delay
  at the least load (then from the entries already found in the row); for the other pins of
  the group, from the first pin's entries at the same data slew.  One session per pin and
  data slew runs its four clock slews; the hold search starts from the setup search's runs.
  A rerun gives the same tables (the predictions depend only on earlier results).
- Pin capacitance: charge from the pin's source over a 0.0966 ns ramp (plus settling) / VDD;
  data pins rise during evaluation (output switches) and fall during precharge; the clock pin
  at the description's `clock_cap_state`; `capacitance` is the mean of rise and fall.
- Leakage: VDD x (current from VDD + current from the high inputs), DC, every
  `leakage_states` pattern with the clock low and high; `cell_leakage_power` is their mean;
  units pW as the kit.
- Function: one clocked cycle per `function_patterns` pattern, inputs set in precharge and
  (second run) rising in evaluation; expected values from Icarus running the Verilog model on
  a testbench written from the description (`char/function.py`).
- Charge sharing: every `charge_sharing_patterns` pattern (see `reports/<cell>_char.md`);
  keeper contention at the `keeper_state`.

## Run time

Measured on this kind of machine (8 cores, `nproc` 8 without OMP_NUM_THREADS) at commit
106d949 with this change uncommitted, extracted netlist of the base build (sha256
5e019339256a49a6...), `make char` with BUILD in a private folder, no other process above
20 % CPU during the run:

- one ngspice start-up (kit models, circuit, one operating point): 0.15 s; one data-arc
  bench in its own process 0.44 s; the 7 loads of one slew in one session 1.16 s (0.17 s a
  load); one setup/hold run inside a session 0.1-0.3 s;
- both CI corners and the tt 125 C leakage of the first cell (5 data inputs, 2 stacks): 172 tasks, 55 s wall, 439 s of
  task time on 8 workers (212 s typ, 223 s slow); 636 + 642 setup/hold runs (8 a table
  entry, both figures); the longest chain of dependent tasks 23 s (a data-arc row, the first
  pin's constraint row, the second pin's).  Share of the task time: setup/hold 51 %, data
  arcs 25 %, clock arcs 13 %, charge sharing 5 %, function 4 %, leakage 2 %;
- in the clean-clone `.ci/run` at commit 700b412 (HOME empty, no other work on the machine
  during its char stage): stage `make char` 54 s; `build/char/tasks.tsv` of that run: 172
  tasks, 52.8 s from the first start to the last end, 421 s of task time (205 s typ, 213 s
  slow, 3 s the tt 125 C leakage);
- with two cells (that one and a 4:1 mux, 8 data inputs, four stacks) in the
  clean-clone `.ci/run` at commit a5018a5 (HOME empty): stage `make char` 125 s; the
  scheduler's line: 123.8 s wall, 989.4 s of task time on 8 workers, critical path 19.3 s;
  at commit febcbb8 (each keeper-held leakage state now a transient and an operating point of
  its own): stage `make char` 154 s; the scheduler's line: 152.7 s wall, 1218.7 s of task
  time, critical path 34.2 s (the mux's tt 125 C leakage task);
- with a dual-rail cell added (an XOR2: two outputs, 4 data inputs; three cells), in the
  CI run (`.ci/run`, the stage `make char`) of a clean clone at commit 2203fa9, 8 workers,
  the machine shared with other work during its char stage: stage `make char` 582 s (the
  run's "wall time per stage"); the scheduler's line: 578.0 s wall, 4609.6 s of task time on
  8 workers, 722 tasks, critical path 75.9 s (the mux's typ leakage task); task time per
  corner (typ / slow): the first cell 413 / 408 s, the mux 898 / 972 s, the dual-rail cell
  844 / 960 s (959 and 951 setup/hold runs: two outputs x 4 data pins);
- `make corners` (fast corner): 32 s wall (one cell, at commit 106d949);
- before this change (clean-clone `.ci/run` at commit 78bd4ca, 3 ngspice processes at a
  time): 157 s for typ_1p20V_25C and 161 s for slow_1p08V_125C, 1151 and 1199 setup/hold
  runs.

The run is bound by the task time, not by the chain: the wall time of N cells at two
corners is about N x 430 s / 8 workers for cells like this one (5 data inputs, 2 stacks),
20 such cells about 18 minutes; task times of repeated runs while other work ran on the
machine were up to 40 % longer (the clean-clone `.ci/run` at commit 18e76a4, with a pytest
run beside it: 589 s of task time, 74 s wall). A second cell with 4 inputs (a domino AO22,
tried in a clone and not kept) took 143 s of task time per corner.  Per-task times of a run: `build/char/tasks.tsv`.
