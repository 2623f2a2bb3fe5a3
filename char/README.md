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
