"""Write the Liberty file of one corner from build/char/<corner>/results.json.

    python -m char.liberty --corner typ_1p20V_25C [--char build/char] [--out build/lib]

Units as the kit's Liberty: ns, pF, V, uA, pW (leakage), kohm.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import yaml

from char.benches import INPUTS, pattern_bits, pattern_name

CELL = "idom_ao32_1"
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


def when_of(clk: int, k: int) -> str:
    b = pattern_bits(k)
    return "&".join((p if b[p] else "!" + p) for p in INPUTS) + ("&CLK" if clk else "&!CLK")


def mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs)


def write(res: dict, cell_yaml: dict) -> str:
    c = res["corner"]
    name = f"{LIBNAME}_{c['name']}"
    ax = res["axes"]
    slew, load = ax["slew_ns"], ax["load_pf"]
    cd, cc = ax["constraint_data_ns"], ax["constraint_clk_ns"]
    nl = res["netlist"]
    L = []
    L += [
        "/*",
        f" Library {name}: the Inlet-Domino cell {CELL} at {c['name']}",
        f" ({c['section']} of cornerMOSlv.lib, {c['vdd']} V, {c['temp']:g} C), ngspice 45.",
        f" Written by char/liberty.py from build/char/{c['name']}/results.json (char/characterize.py);",
        f" netlist under test: {nl['kind']} {nl['file']} (sha256 {nl['sha256'][:16]}...).",
        " Delays 50-50 %, transitions 20-80 % of VDD; input ramps are linear over slew/0.6.",
        " CLK -> Y: inputs static; entry-wise the slower of A1=A2=A3=1,B1=B2=0 and",
        "   A1=A2=A3=0,B1=B2=1 (cell_rise, transitions and cell_fall each the larger value).",
        " A* / B* -> Y (rise only): CLK high, the other inputs of the pin's stack high, the",
        "   other stack low.",
        " setup_falling: least (CLK 50 % fall) - (data 50 % rise) with which Y still reaches",
        "   0.9 VDD; hold_falling: least (data 50 % rise) - (CLK 50 % fall) with which Y stays",
        "   below 0.1 VDD (1 fF on Y, search to 1 ps).",
        f" Pin capacitance: charge from the pin's source over a {res['cap_slew_ns']} ns ramp / VDD;",
        "   data pins rise during evaluation (Y switching), fall during precharge.",
        " Leakage: VDD x current from VDD and from the high inputs, DC, per state.",
        "*/",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  voltage_map (VDD, {c['vdd']});",
        "  voltage_map (VSS, 0);",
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
        f"  nom_temperature : {c['temp']:g};",
        f"  nom_voltage : {c['vdd']};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {c['temp']:g};",
        f"    voltage : {c['vdd']};",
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
    leak = res["leakage"]
    states = [(clk, k) for clk in (0, 1) for k in range(32)]
    L += [
        f"  cell ({CELL}) {{",
        f"    area : {fmt(res['area']['area_um2'])};",
        '    cell_footprint : "idom_ao32";',
        f"    cell_leakage_power : {fmt(mean(leak[f'{clk}_{pattern_name(k)}']['power_w'] for clk, k in states) * PW)};",
    ]
    for clk, k in states:
        L += ["    leakage_power () {",
              f"      value : {fmt(leak[f'{clk}_{pattern_name(k)}']['power_w'] * PW)};",
              f'      when : "{when_of(clk, k)}";',
              "    }"]
    L += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    caps = res["pin_cap"]
    for pin in INPUTS + ["CLK"]:
        cr, cf = caps[pin]["rise"], caps[pin]["fall"]
        L += [f"    pin ({pin}) {{",
              '      direction : "input";',
              '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";']
        if pin == "CLK":
            L += ["      clock : true;"]
        L += [f"      max_transition : {fmt(max(slew))};",
              f"      capacitance : {fmt((cr + cf) / 2 * PF)};",
              f"      rise_capacitance : {fmt(cr * PF)};",
              f"      fall_capacitance : {fmt(cf * PF)};"]
        if pin != "CLK":
            for kind, key in (("setup_falling", "setup_falling"), ("hold_falling", "hold_falling")):
                L += ["      timing () {",
                      '        related_pin : "CLK";',
                      f"        timing_type : {kind};"]
                L += table("rise_constraint", "CONSTRAINT_4x4", cd, cc, res[key][pin], NS, "        ")
                L += ["      }"]
        L += ["    }"]
    L += ["    pin (Y) {",
          '      direction : "output";',
          '      related_power_pin : "VDD";',
          '      related_ground_pin : "VSS";',
          f'      function : "{cell_yaml["liberty_function"]}";',
          f"      min_capacitance : {fmt(min(load))};",
          f"      max_capacitance : {fmt(max(load))};",
          "      timing () {",
          '        related_pin : "CLK";',
          "        timing_sense : positive_unate;",
          "        timing_type : combinational;"]
    ca = res["clk_arc"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += table(key, "TIMING_DELAY_7x7ds1", slew, load, ca[key], NS, "        ")
    L += ["      }"]
    for pin in INPUTS:
        d = res["data_arcs"][pin]
        L += ["      timing () {",
              f'        related_pin : "{pin}";',
              "        timing_sense : positive_unate;",
              "        timing_type : combinational_rise;"]
        for key in ("cell_rise", "rise_transition"):
            L += table(key, "TIMING_DELAY_7x7ds1", slew, load, d[key], NS, "        ")
        L += ["      }"]
    L += ["    }", "  }", "}", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--char", default=str(build / "char"))
    ap.add_argument("--out", default=str(build / "lib"))
    a = ap.parse_args(argv)
    res = json.loads((Path(a.char) / a.corner / "results.json").read_text())
    cy = yaml.safe_load((root / "cells" / CELL / "cell.yaml").read_text())
    if res["corner"]["name"] != a.corner:
        raise SystemExit(f"results.json is for {res['corner']['name']}, not {a.corner}")
    text = write(res, cy)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{LIBNAME}_{a.corner}.lib").write_text(text)
    print(f"wrote {out / f'{LIBNAME}_{a.corner}.lib'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
