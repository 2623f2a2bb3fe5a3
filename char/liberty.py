"""Write the Liberty file of one corner: every cell of cells/list.txt, from
build/char/<corner>/<cell>/results.json.

    python -m char.liberty --corner typ_1p20V_25C [--char build/char] [--out build/lib]

Units as the kit's Liberty: ns, pF, V, uA, pW (leakage), kohm.  Pins, arcs, states and the
functions come from each cell's description (cells/<cell>/cell.yaml): one output pin group
per output (its rail's liberty_function, the clock arc and a rise-only arc from every data
pin of that rail); each data pin's setup/hold tables are the larger of the outputs' values
entry by entry (input_constraint).  A flop (kind static_dff, results of char/seq.py) gets its
own cell group (seq_cell_group: an ff group, the output's rising_edge arc, setup_rising and
hold_rising on the data pin, min_pulse_width on the clock) and, when the library holds one,
the header lines of its criteria and the kit's pulse-width template; a library without one
is written as before.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from cells.describe import ROW_KINDS, SEQ_KINDS, cell_names, load as load_cell
from char.characterize import cell_constraint, constraint_outputs
from pdk.template import GROUND, POWER

LIBNAME = "idom"
NS, PF, PW = 1e9, 1e12, 1e12


def fmt(x: float) -> str:
    return f"{x:.6g}"


def row(vals, scale) -> str:
    return '"' + ", ".join(fmt(v * scale) for v in vals) + '"'


def table(kind: str, template: str, i1, i2, values, scale, ind: str) -> list[str]:
    out = [f"{ind}{kind} ({template}) {{",
           f'{ind}  index_1 ("{", ".join(fmt(x) for x in i1)}");',
           f'{ind}  index_2 ("{", ".join(fmt(x) for x in i2)}");',
           f"{ind}  values ( \\"]
    rows = [f"{ind}    {row(r, scale)}" for r in values]
    out += [r + ", \\" for r in rows[:-1]] + [rows[-1] + " \\"]
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def when_of(c, clk: int, k: int) -> str:
    b = c.pattern_bits(k)
    return "&".join((p if b[p] else "!" + p) for p in c.inputs) + \
        (f"&{c.clock}" if clk else f"&!{c.clock}")


def pin_capacitance(pin_cap: dict) -> float:
    """The Liberty `capacitance` of a pin (farads) from its measured {rise, fall} pin
    capacitances: their mean (rise_capacitance and fall_capacitance carry each)."""
    return (pin_cap["rise"] + pin_cap["fall"]) / 2


def input_constraint(res: dict, kind: str, pin: str, listing: list[str]) -> list[list[float]]:
    """The `kind` (setup_falling / hold_falling) table of data pin `pin` written into its
    Liberty pin group: entry-wise the larger of the tables in results.json
    (res["outputs"][<output>][kind][pin]) of every output of ``listing`` (the outputs whose
    rail lists the pin in its data_arcs: char.characterize.constraint_outputs), through
    char.characterize.cell_constraint, which refuses (ValueError naming the cell, output, pin
    and kind) an output of ``listing`` without its table; the cell-wide table of results.json
    (res[kind][pin]) must equal it."""
    t = cell_constraint(res.get("cell"), res["outputs"], kind, pin, listing)
    if res.get(kind, {}).get(pin) != t:
        raise ValueError(f"{res.get('cell')}: the cell-wide {kind} table of {pin} is not the "
                         f"larger of its outputs' tables")
    return t


def mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs)


def assign(state: dict) -> str:
    return ",".join(f"{p}={b}" for p, b in state.items())


def header(corner: dict, cells: list, results: dict) -> list[str]:
    name = f"{LIBNAME}_{corner['name']}"
    L = ["/*",
         f" Library {name}: the Inlet-Domino cells {', '.join(c.name for c in cells)} at "
         f"{corner['name']}",
         f" ({corner['section']} of cornerMOSlv.lib, {corner['supply_v']} V, {corner['temp']:g} C), ngspice 45.",
         f" Written by char/liberty.py from build/char/{corner['name']}/<cell>/results.json "
         "(char/characterize.py).",
         " Delays 50-50 %, transitions 20-80 % of VDD; input ramps are linear over slew/0.6."]
    dom = [c for c in cells if not is_seq(c)]
    seq = [c for c in cells if is_seq(c)]
    for c in cells:
        r = results[c.name]
        nl = r["netlist"]
        L.append(f" {c.name}: netlist under test {nl['kind']} {nl['file']} (sha256 {nl['sha256'][:16]}...).")
        if is_seq(c):
            L += seq_header_cell(c, r)
            continue
        for rc in c.rail_cells():
            L.append(f"   {c.clock} -> {rc.output}: inputs static; entry-wise the slower of the states "
                     + "; ".join(assign(s) for s in rc.clock_arc_states())
                     + " (cell_rise, transitions and cell_fall each the larger value).")
            for pin in rc.data_arc_pins:
                L.append(f"   {pin} -> {rc.output} (rise only): {c.clock} high, "
                         f"{assign(rc.data_arc_state(pin))}.")
        if len(c.outputs) > 1:
            L.append(f"   setup/hold of each data pin: entry-wise the larger over the outputs "
                     f"{', '.join(c.outputs)} (each with its own data-arc state).")
    if dom:
        L += [" setup_falling: least (clock 50 % fall) - (data 50 % rise) with which the output still",
              "   reaches 0.9 VDD; hold_falling: least (data 50 % rise) - (clock 50 % fall) with which",
              "   the output stays below 0.1 VDD (1 fF on the output, data-arc state, search to 1 ps).",
              f" Pin capacitance: charge from the pin's source over a "
              f"{results[dom[0].name]['cap_slew_ns']} ns ramp / VDD;",
              "   data pins rise during evaluation (output switching), fall during precharge.",
              " Leakage: VDD x current from VDD and from the high inputs, DC, per state."]
    if seq:
        L += seq_header(results[seq[0].name])
    L += ["*/"]
    return L


def is_seq(c) -> bool:
    """A sequential cell (kind static_dff: char/seq.py measures it)."""
    return c.kind in SEQ_KINDS


def seq_header_cell(c, r: dict) -> list[str]:
    """The header lines of one flop."""
    d = c.inputs[0]
    return [f"   {c.clock} -> {c.output} (rising_edge): three rising edges a run, {d} moved by fast "
            f"edges with generous setup and hold; {c.output}'s level checked before and after each.",
            f"   setup_rising / hold_rising of {d}, min_pulse_width of {c.clock}: see below; "
            f"{c.output} loaded with {fmt(r['criteria']['constraint_load_pf'])} pF."]


def seq_header(r: dict) -> list[str]:
    """The header lines of the flops' criteria (char/seq.py), from one flop's results."""
    p = r["criteria"]["pushout"]
    tol = r["criteria"]["search_tol_s"] * 1e12
    return [" Flip-flops (char/seq.py): setup_rising: least (clock 50 % rise) - (data 50 %) with which",
            "   the output ends at the new value with clock -> output (clock 50 % to the output's last",
            f"   50 % crossing) at most {1 + p:g} x its value with the data edge far from the clock edge;",
            "   hold_rising: least (data 50 %) - (clock 50 % rise) of the data pin leaving the value",
            "   stored, by the same criterion; rise_constraint: the data pin rising, fall_constraint:",
            f"   falling; bisection to {tol:g} ps, the passing end written.  min_pulse_width: least clock",
            "   pulse (50 % to 50 %, never shorter than its ramps) that still stores a new value, the",
            "   larger over both values; rise_constraint the high pulse, fall_constraint the low one.",
            f"   Pin capacitance: charge over a {r['cap_slew_ns']} ns ramp / VDD, the larger over the",
            "   states of the other input.  Leakage: VDD x current from VDD and from the high inputs,",
            "   DC, in every (clock, data, output) state."]


def write(results: dict, cells: list) -> str:
    """results: {cell name: results.json of one corner}; cells: the Cells in library order."""
    first = results[cells[0].name]
    c0 = first["corner"]
    for c in cells:
        r = results[c.name]
        if r["corner"] != c0 or r["axes"] != first["axes"]:
            raise ValueError(f"{c.name}: results.json of another corner or other axes")
        if r.get("cell") != c.name:
            raise ValueError(f"results.json of {r.get('cell')} given for {c.name}")
    name = f"{LIBNAME}_{c0['name']}"
    ax = first["axes"]
    slew, load = ax["slew_ns"], ax["load_pf"]
    cd, cc = ax["constraint_data_ns"], ax["constraint_clk_ns"]
    L = header(c0, cells, results)
    seq = [c for c in cells if is_seq(c)]
    L += [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  voltage_map ({POWER}, {c0['supply_v']});",
        f"  voltage_map ({GROUND}, 0);",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {fmt(max(load))};",
        f"  default_max_transition : {fmt(max(slew))};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {c0['temp']:g};",
        f"  nom_voltage : {c0['supply_v']};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {c0['temp']:g};",
        f"    voltage : {c0['supply_v']};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (CONSTRAINT_4x4) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{", ".join(fmt(x) for x in cd)}");',
        f'    index_2 ("{", ".join(fmt(x) for x in cc)}");',
        "  }",
        "  lu_table_template (TIMING_DELAY_7x7ds1) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(fmt(x) for x in slew)}");',
        f'    index_2 ("{", ".join(fmt(x) for x in load)}");',
        "  }",
    ]
    if seq:
        mpw = first_seq_axes(results, seq)
        L += [f"  lu_table_template ({MPW_TEMPLATE}) {{",
              "    variable_1 : constrained_pin_transition;",
              f'    index_1 ("{", ".join(fmt(x) for x in mpw)}");',
              "  }"]
    for c in cells:
        if is_seq(c):
            L += seq_cell_group(c, results[c.name], slew, load, cd, cc)
        else:
            L += cell_group(c, results[c.name], slew, load, cd, cc)
    L += ["}", ""]
    return "\n".join(L)


def cell_group(c, res: dict, slew, load, cd, cc) -> list[str]:
    leak = res["leakage"]
    states = [(clk, k) for clk in (0, 1) for k in c.leakage_patterns()]
    key = lambda clk, k: f"{clk}_{c.pattern_name(k)}"
    missing = [key(*s) for s in states if key(*s) not in leak]
    if missing:
        raise ValueError(f"{c.name}: leakage states missing from results.json: {missing[:4]}")
    L = [
        f"  cell ({c.name}) {{",
        f"    area : {fmt(res['area']['area_um2'])};",
        f'    cell_footprint : "{c.footprint}";',
        f"    cell_leakage_power : {fmt(mean(leak[key(clk, k)]['power_w'] for clk, k in states) * PW)};",
    ]
    for clk, k in states:
        L += ["    leakage_power () {",
              f"      value : {fmt(leak[key(clk, k)]['power_w'] * PW)};",
              f'      when : "{when_of(c, clk, k)}";',
              "    }"]
    L += [f"    pg_pin ({c.power}) {{", "      pg_type : primary_power;",
          f'      voltage_name : "{c.power}";', "    }",
          f"    pg_pin ({c.ground}) {{", "      pg_type : primary_ground;",
          f'      voltage_name : "{c.ground}";', "    }"]
    caps = res["pin_cap"]
    for pin in c.inputs + [c.clock]:
        cr, cf = caps[pin]["rise"], caps[pin]["fall"]
        L += [f"    pin ({pin}) {{",
              '      direction : "input";',
              f'      related_power_pin : "{c.power}";',
              f'      related_ground_pin : "{c.ground}";']
        if pin == c.clock:
            L += ["      clock : true;"]
        L += [f"      max_transition : {fmt(max(slew))};",
              f"      capacitance : {fmt(pin_capacitance(caps[pin]) * PF)};",
              f"      rise_capacitance : {fmt(cr * PF)};",
              f"      fall_capacitance : {fmt(cf * PF)};"]
        if pin != c.clock:
            for kind in c.constraint_kinds:
                L += ["      timing () {",
                      f'        related_pin : "{c.clock}";',
                      f"        timing_type : {kind};"]
                L += table("rise_constraint", "CONSTRAINT_4x4", cd, cc,
                           input_constraint(res, kind, pin, constraint_outputs(c, pin)),
                           NS, "        ")
                L += ["      }"]
        L += ["    }"]
    for rc in c.rail_cells():
        L += output_pin(rc, res["outputs"][rc.output], slew, load)
    L += ["  }"]
    return L


def output_pin(rc, ro: dict, slew, load) -> list[str]:
    """The pin group of one output: rc its rail (Cell.rail_cell), ro its entry of
    results.json `outputs`."""
    L = [f"    pin ({rc.output}) {{",
         '      direction : "output";',
         f'      related_power_pin : "{rc.power}";',
         f'      related_ground_pin : "{rc.ground}";',
         f'      function : "{rc.liberty_function}";',
         f"      min_capacitance : {fmt(min(load))};",
         f"      max_capacitance : {fmt(max(load))};",
         "      timing () {",
         f'        related_pin : "{rc.clock}";',
         "        timing_sense : positive_unate;",
         "        timing_type : combinational;"]
    ca = ro["clk_arc"]
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += table(k, "TIMING_DELAY_7x7ds1", slew, load, ca[k], NS, "        ")
    L += ["      }"]
    for pin in rc.data_arc_pins:
        d = ro["data_arcs"][pin]
        L += ["      timing () {",
              f'        related_pin : "{pin}";',
              "        timing_sense : positive_unate;",
              "        timing_type : combinational_rise;"]
        for k in ("cell_rise", "rise_transition"):
            L += table(k, "TIMING_DELAY_7x7ds1", slew, load, d[k], NS, "        ")
        L += ["      }"]
    L += ["    }"]
    return L


# -- sequential cells (kind static_dff: results of char/seq.py) ------------------------------
MPW_TEMPLATE = "mpw_CONSTRAINT_4x4"      # the kit's template name of the pulse-width tables
STATE_VARS = ("IQ", "IQN")               # the ff group's state variables, as the kit's flops


def first_seq_axes(results: dict, seq: list) -> list[float]:
    """The pulse-width axis of the flops (ns); every flop of the library must have the same."""
    ax = results[seq[0].name]["mpw_axes"]
    for c in seq:
        if results[c.name]["mpw_axes"] != ax:
            raise ValueError(f"{c.name}: results.json with other pulse-width axes")
    return ax["mpw_clk_ns"]


def table1(kind: str, template: str, i1, values, scale, ind: str) -> list[str]:
    """A one-axis table (the pulse-width tables)."""
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("{", ".join(fmt(x) for x in i1)}");',
            f"{ind}  values ( \\",
            f"{ind}    {row(values, scale)} \\",
            f"{ind}  );",
            f"{ind}}}"]


def seq_when(c, st: dict) -> str:
    """The `when` of a flop's leakage state: clock, data pin, output, as the kit's flops."""
    names = (c.clock, c.inputs[0], c.output)
    bits = (st["clock"], st["data"], st["output"])
    return "&".join((p if b else "!" + p) for p, b in zip(names, bits))


def seq_cell_group(c, res: dict, slew, load, cd, cc) -> list[str]:
    """The cell group of a flop (kind static_dff) from its results.json (char/seq.py): an
    ff group clocked on the clock's rising edge with the description's next state; the
    output's rising_edge arc (cell_rise, rise_transition, cell_fall, fall_transition); the
    data pin's setup_rising and hold_rising (rise_constraint, fall_constraint); the clock's
    min_pulse_width (rise_constraint: the high pulse, fall_constraint: the low one); pin
    capacitances; leakage_power per (clock, data, output) state."""
    if res.get("kind") != c.kind:
        raise ValueError(f"{c.name}: results.json of kind {res.get('kind')!r}, not {c.kind}")
    if c.edge != "rising":
        raise ValueError(f"{c.name}: only rising-edge flops are written")
    d = c.inputs[0]
    leak = res["leakage"]
    want = {(ck, dv, q) for ck in (0, 1) for dv in (0, 1) for q in (0, 1)}
    got = {(e["clock"], e["data"], e["output"]) for e in leak.values()}
    if got != want or len(leak) != len(want):
        raise ValueError(f"{c.name}: leakage states {sorted(got)} are not every "
                         f"(clock, data, output) state")
    states = sorted(leak.values(), key=lambda e: (e["clock"], e["data"], e["output"]))
    L = [f"  cell ({c.name}) {{"]
    if res.get("area") is not None:
        L.append(f"    area : {fmt(res['area']['area_um2'])};")
    L += [f'    cell_footprint : "{c.footprint}";',
          f"    cell_leakage_power : {fmt(mean(e['power_w'] for e in states) * PW)};"]
    for e in states:
        L += ["    leakage_power () {",
              f"      value : {fmt(e['power_w'] * PW)};",
              f'      when : "{seq_when(c, e)}";',
              "    }"]
    L += [f"    pg_pin ({c.power}) {{", "      pg_type : primary_power;",
          f'      voltage_name : "{c.power}";', "    }",
          f"    pg_pin ({c.ground}) {{", "      pg_type : primary_ground;",
          f'      voltage_name : "{c.ground}";', "    }"]
    caps = res["pin_cap"]
    mpw_axis = res["mpw_axes"]["mpw_clk_ns"]
    for pin in (d, c.clock):
        L += [f"    pin ({pin}) {{",
              '      direction : "input";',
              f'      related_power_pin : "{c.power}";',
              f'      related_ground_pin : "{c.ground}";']
        if pin == c.clock:
            L += ["      clock : true;"]
        L += [f"      max_transition : {fmt(max(slew))};",
              f"      capacitance : {fmt(pin_capacitance(caps[pin]) * PF)};",
              f"      rise_capacitance : {fmt(caps[pin]['rise'] * PF)};",
              f"      fall_capacitance : {fmt(caps[pin]['fall'] * PF)};"]
        if pin == c.clock:
            mpw = res["min_pulse_width"]
            L += ["      timing () {",
                  f'        related_pin : "{c.clock}";',
                  "        timing_type : min_pulse_width;"]
            L += table1("rise_constraint", MPW_TEMPLATE, mpw_axis, mpw["high"], NS, "        ")
            L += table1("fall_constraint", MPW_TEMPLATE, mpw_axis, mpw["low"], NS, "        ")
            L += ["      }"]
        else:
            for kind in ("setup_rising", "hold_rising"):
                L += ["      timing () {",
                      f'        related_pin : "{c.clock}";',
                      f"        timing_type : {kind};"]
                for k in ("rise_constraint", "fall_constraint"):
                    L += table(k, "CONSTRAINT_4x4", cd, cc, res[kind][k], NS, "        ")
                L += ["      }"]
        L += ["    }"]
    ck = res["clk_q"]
    L += [f"    pin ({c.output}) {{",
          '      direction : "output";',
          f'      related_power_pin : "{c.power}";',
          f'      related_ground_pin : "{c.ground}";',
          f'      function : "{STATE_VARS[0]}";',
          f"      min_capacitance : {fmt(min(load))};",
          f"      max_capacitance : {fmt(max(load))};",
          "      timing () {",
          f'        related_pin : "{c.clock}";',
          "        timing_sense : non_unate;",
          "        timing_type : rising_edge;"]
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += table(k, "TIMING_DELAY_7x7ds1", slew, load, ck[k], NS, "        ")
    L += ["      }", "    }",
          f"    ff ({STATE_VARS[0]}, {STATE_VARS[1]}) {{",
          f'      clocked_on : "{c.clock}";',
          f'      next_state : "{c.function}";',
          "    }",
          "  }"]
    return L


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--char", default=str(build / "char"))
    ap.add_argument("--out", default=str(build / "lib"))
    a = ap.parse_args(argv)
    cells = [load_cell(n) for n in cell_names(kinds=ROW_KINDS + SEQ_KINDS)]
    results = {}
    for c in cells:
        p = Path(a.char) / a.corner / c.name / "results.json"
        if not p.is_file():
            raise SystemExit(f"results missing: {p}")
        results[c.name] = json.loads(p.read_text())
        if results[c.name]["corner"]["name"] != a.corner:
            raise SystemExit(f"{p} is for {results[c.name]['corner']['name']}, not {a.corner}")
    text = write(results, cells)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{LIBNAME}_{a.corner}.lib").write_text(text)
    print(f"wrote {out / f'{LIBNAME}_{a.corner}.lib'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
