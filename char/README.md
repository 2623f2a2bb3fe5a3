# char/: simulation and characterisation

`make` (targets in `char/area.mk`) builds, from the extracted netlist
`build/extract/idom_ao32_1.spice` and the layout `build/gds/idom_ao32_1.gds`:

| output | made by | content |
|---|---|---|
| `build/char/<corner>/results.json` | `python -m char.characterize --corner typ_1p20V_25C --corner slow_1p08V_125C` | every measured figure of the corner, SI units |
| `build/lib/idom_<corner>.lib` | `python -m char.liberty`, then `python -m char.sta_check` | Liberty; the build stops if OpenSTA prints any line other than its report, if the arcs it reads differ from the expected set, or if our own read of the file finds an unknown attribute or a non-number |
| `build/verilog/idom.v` | `python -m char.verilog`, then `iverilog -g2005 -gspecify` | functional model of `cells/idom_ao32_1/idom_ao32_1.v` with a specify block from the typ Liberty |
| `build/char/summary.json` | `python -m char.summary` | function, charge sharing, keeper, standby leakage (adds tt 1.20 V 125 C) |

Other targets (not in CI): `make corners` (fast_1p32V_m40C Liberty), `make char-reports`
(rewrites `reports/idom_ao32_1_char.md` and `reports/idom_ao32_1_leakage.md`),
`make compare-a221oi` (rewrites `reports/compare_a221oi.md`).  After a change of the layout or
of char/, copy `build/lib/idom_typ_1p20V_25C.lib`, `build/lib/idom_slow_1p08V_125C.lib` and
`build/verilog/idom.v` to `views/` and rerun `make char-reports`: the tests compare them.

## Runner and netlist

- `char/spice.py`: one deck per run folder `build/char/runs/<corner>/<bench>/` with the kit's
  `.spiceinit` copied beside it, `ngspice -b`, `set num_threads=1`, `PDK=ihp-sg13g2`.  Results
  are `RESULT name value` lines; a non-zero exit, any line with `Error`/`failed`/`Timestep too
  small`, a missing or non-numeric result raises.  At most 3 ngspice processes at a time
  (`IDOM_JOBS` may lower it).
- `char/netlist.py`: reads the port order from the `.subckt` line, turns M-lines into X-lines,
  sets `pre_layout=0` on every kit device of an extracted netlist, refuses other device
  models, unknown element lines, a missing `.ends`.  The dynamic node is found as the gate net
  of the devices on Y.  The schematic (`cells/idom_ao32_1/idom_ao32_1.cdl`) is loaded only by
  tests as a reference (with the model default `pre_layout=1`).

## Definitions

- Corners: typ_1p20V_25C `mos_tt` 1.20 V 25 C; slow_1p08V_125C `mos_ss` 1.08 V 125 C;
  fast_1p32V_m40C `mos_ff` 1.32 V -40 C; leakage also at tt 1.20 V 125 C.
- Slews 20-80 %, linear ramps of slew/0.6; delays 50-50 %.  Table axes are read from the kit's
  typ Liberty: `TIMING_DELAY_7x7ds1` (7 slews x 7 loads, used in full) and `CONSTRAINT_4x4`
  (4 x 4, used in full).
- CLK -> Y (`combinational`, `positive_unate`): inputs static, both stacks simulated
  (A1=A2=A3=1 and B1=B2=1), each table entry the larger of the two.
- A*/B* -> Y (`combinational_rise`): CLK high, the rest of the pin's stack high, the other
  stack low.
- `setup_falling` / `hold_falling` (rise_constraint, data slew x CLK slew): bisection to 1 ps
  inside one ngspice process (alterparam + reset per run, max transient step 5 ps, at most 24
  runs per entry), starting from a guess extrapolated from the entries already found (for
  A2, A3 and B2 from the A1 or B1 table); a rerun gives the same tables.  Setup: least (CLK 50 % fall) - (data
  50 % rise) with which Y still reaches 0.9 VDD.  Hold: least (data rise) - (CLK fall) with
  which Y stays below 0.1 VDD.  1 fF on Y.
- Pin capacitance: charge from the pin's source over a 0.0966 ns ramp (plus settling) / VDD;
  data pins rise during evaluation (Y switches) and fall during precharge; `capacitance` is
  the mean of rise and fall.
- Leakage: VDD x (current from VDD + current from the high inputs), DC, 64 states (32 patterns
  x CLK low/high); `cell_leakage_power` is their mean; units pW as the kit.
- Function: 32 clocked cycles per run, inputs set in precharge and (second run) rising in
  evaluation; expected values from Icarus running the Verilog model.
- Charge sharing: see `reports/idom_ao32_1_char.md` (the exact sequence is written there).

## Run time

In the clean-clone run of `.ci/run` at commit 47cecfd (2026-12-17, `make all` without `-j`),
`char.characterize` reported 165 s for typ_1p20V_25C and 161 s for slow_1p08V_125C (379 tasks
each, 3 ngspice processes at a time); the whole `.ci/run` (build and tests) took 12 min 27 s.
`make corners` (fast corner) took 2 min 29 s at commit b165482.
