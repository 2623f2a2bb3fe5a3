"""Characterise every cell of the library at one or more corners, all in one scheduler run.

    python -m char.characterize --corner typ_1p20V_25C [--corner ...]
        [--leakage-corner tt_1p20V_125C] [--cell CELL ...] [--build build] [--out build/char]
        [--netlist N.spice --gds G.gds  (with exactly one --cell)]

Cells: the lines of cells/list.txt (or the --cell ones), each read from its description
(cells/<cell>/cell.yaml); netlist under test build/extract/<cell>.spice, area from
build/gds/<cell>.gds.  Writes <out>/<corner>/<cell>/results.json (SI units: s, F, W, V) for
every corner and cell: the cell-wide figures at the top (pin_cap, leakage, function,
setup_falling / hold_falling of each data pin = the larger over the outputs, area, netlist,
cost, constraint_search) and each output's under `outputs: {<output>: {clk_arc,
clk_arc_per_state, data_arcs, vm, keeper, droop, setup_falling, hold_falling}}` (one shape
for every cell; a single-rail cell has one output there), and for a --leakage-corner <out>/<corner>/<cell>/leakage.json (the
standby leakage only).  Every (cell, corner, bench) is a task of one scheduler
(char/scheduler.py) with as many ngspice runs in flight as this process has cores; the
setup/hold searches start from the delay tables of the same cell and corner.  The wall time
of each task goes to <out>/tasks.tsv.  A failing or missing measurement stops the run with
an error and no results file is written; the results files of the run are deleted first.
A cell of a sequential kind (static_dff) gets the tasks of char/seq.py (seq_corner_tasks) in
the same scheduler run and its own results.json shape (char/README.md).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
import time
from pathlib import Path

from cells.describe import ROW_KINDS, SEQ_KINDS, cell_names, load as load_cell
from char import scheduler
from char.benches import Bench, full
from char.corners import get as get_corner
from char.function import compare, expected
from char.liberty_parse import kit_liberty, parse_file, template_axes
from char.netlist import load_extracted, load_schematic

ROOT = Path(__file__).resolve().parent.parent
DROOP_CHUNK = 6        # charge-sharing patterns per ngspice session

# predictions for the setup/hold searches (Bench.constraint_row), from measurements already
# made: the delay tables of the same cell and corner give, at the least load, the data 50 %
# -> output 50 % delay d, the output rise transition tr and the clock fall -> output fall
# delay cf; F is the clock ramp length (slew / 0.6).  First clock slew of a row of the first
# pin of a constraint group:
#   setup = d + tr/2 - cf/4 + K_CS * F, expected error K_HW * setup + HW_FLOOR;
# each later clock slew: the previous setup plus the slope in F of the last two (K_CS after
# the first), expected error K_STEP * step + HW_FLOOR, and the slopes and the width factor
# measured at the previous entry.  A prediction only places the first run: search.threshold
# steps from it until a failing and a passing run are found (search.py).
K_CS = 0.12
K_HW = 0.05
K_STEP = 0.25
HW_FLOOR = 10e-12
K_SLOPE = 0.1e12         # rise of z(M) (Bench.constraint_row) per second of offset at the
                         # setup answer
K_HOLD_SLOPE = 0.08e12   # the same at the hold answer
K_WIDTH = 1.6            # (setup - hold) * slope at setup / z span of the thresholds
# the other pins of a constraint group (cells.describe: constraint_groups) start from the
# group's first pin at the same data slew: first clock slew, its setup plus the difference
# of d + tr/2 of the two pins, within +-REF_FLOOR; later ones, the pin's previous setup plus
# the first pin's step, within +-(K_REF * step + REF_FLOOR); its hold width and slopes
K_REF = 0.1
REF_FLOOR = 5e-12


def kit_axes() -> dict:
    """Slew/load axes of the kit's typ Liberty (templates TIMING_DELAY_7x7ds1 and
    CONSTRAINT_4x4), in ns and pF as written there."""
    lib = parse_file(kit_liberty("typ_1p20V_25C"))
    slew, load = template_axes(lib, "TIMING_DELAY_7x7ds1")
    c1, c2 = template_axes(lib, "CONSTRAINT_4x4")
    return {"slew_ns": slew, "load_pf": load, "constraint_data_ns": c1, "constraint_clk_ns": c2}


def gds_area(gds: Path, cell: str) -> dict:
    """Width and height from the prBoundary (189/4) of the top cell; a cell without one, or
    whose height is not the row height, is an error."""
    import klayout.db as db
    from pdk.template import HEIGHT
    row = HEIGHT / 1000.0
    if not gds.is_file():
        raise FileNotFoundError(f"GDS missing: {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"no cell {cell} in {gds}")
    li = ly.find_layer(189, 4)
    r = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    if r.is_empty():
        raise RuntimeError(f"{gds}: {cell} has no prBoundary (189/4)")
    box = r.bbox()
    width = round(box.width() * ly.dbu, 4)
    height = round(box.height() * ly.dbu, 4)
    if abs(height - row) > 1e-6:
        raise RuntimeError(f"{gds}: prBoundary height {height} um is not the row height {row} um")
    return {"width_um": width, "height_um": height, "area_um2": round(width * row, 4),
            "source": "prBoundary 189/4"}


def label(p: Path, root: Path, build: Path) -> str:
    """Repo-relative name of a file (build/... for the build folder), never a machine path."""
    p = Path(p).resolve()
    for base, prefix in ((Path(build).resolve(), "build"), (Path(root).resolve(), "")):
        try:
            rel = p.relative_to(base)
        except ValueError:
            continue
        return f"{prefix}/{rel}" if prefix else str(rel)
    return p.name


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def worst_table(tables: list[list[list[float]]]) -> list[list[float]]:
    """Entry-wise maximum of equally shaped tables (the slower state at each point)."""
    shape = (len(tables[0]), len(tables[0][0]))
    for t in tables:
        if (len(t), len(t[0])) != shape or any(len(r) != shape[1] for r in t):
            raise ValueError("tables of different shapes")
    return [[max(t[i][j] for t in tables) for j in range(shape[1])] for i in range(shape[0])]


def worst_droop(droop: dict[str, dict]) -> str:
    """Pattern with the lowest minimum of the dynamic node (the largest droop)."""
    if not droop:
        raise ValueError("no droop results")
    return min(droop, key=lambda k: droop[k]["xmin"])


def interp_points(x: float, xs: list[float]) -> tuple[int, int]:
    """Indices of the two points interp() uses for x (xs rising)."""
    if len(xs) < 2:
        raise ValueError("interpolation needs two points")
    i = 1
    while i < len(xs) - 1 and xs[i] < x:
        i += 1
    return i - 1, i


def interp(x: float, xs: list[float], rows: list, key) -> float:
    """Linear interpolation (extrapolation past either end) of key(row) over xs; only the two
    rows used are read (the others may be None: not waited for)."""
    a, b = interp_points(x, xs)
    x0, x1, y0, y1 = xs[a], xs[b], key(rows[a]), key(rows[b])
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def predictor(slews, data_rows, clk_rows_by_state, dslew, cslews, ref=None):
    """predict(j, rows) for Bench.constraint_row from the delay tables (see K_CS); with
    ref = (the reference pin's data rows, its constraint row at this data slew), from the
    reference pin's entries (see K_REF)."""
    def dd(rows):
        return (interp(dslew, slews, rows, lambda r: r[0]["dr"])
                + 0.5 * interp(dslew, slews, rows, lambda r: r[0]["tr"]))
    d = dd(data_rows)
    cf = max(interp(cslews[0], slews, rows, lambda r: r[0]["df"]) for rows in clk_rows_by_state)

    def predict(j, rows):
        if ref is not None:
            ref_data, ref_row = ref
            e = ref_row[j]
            if j == 0:
                setup, err = e["setup_falling"] + d - dd(ref_data), REF_FLOOR
            else:
                step = e["setup_falling"] - ref_row[j - 1]["setup_falling"]
                setup, err = rows[j - 1]["setup_falling"] + step, K_REF * abs(step) + REF_FLOOR
            out = {"setup": setup, "error": err, "slope": e["slope"], "width": K_WIDTH,
                   "hold_slope": e.get("hold_slope", K_HOLD_SLOPE)}
            if "hold_width" in e:
                out["hold_width"] = e["hold_width"]
            return out
        if j == 0:
            p = d - 0.25 * cf + K_CS * full(cslews[0])
            return {"setup": p, "error": K_HW * abs(p) + HW_FLOOR, "slope": K_SLOPE,
                    "width": K_WIDTH, "hold_slope": K_HOLD_SLOPE}
        last = rows[j - 1]
        prev = last["setup_falling"]
        if j == 1:
            slope = K_CS
        else:
            slope = (prev - rows[j - 2]["setup_falling"]) / (full(cslews[j - 1]) - full(cslews[j - 2]))
        step = slope * (full(cslews[j]) - full(cslews[j - 1]))
        return {"setup": prev + step, "error": K_STEP * abs(step) + HW_FLOOR,
                "slope": last["slope"], "width": last.get("width", K_WIDTH),
                "hold_slope": last.get("hold_slope", K_HOLD_SLOPE)}
    return predict


def larger_constraint(tables: list[list[list[float]]]) -> list[list[float]]:
    """A data pin's setup_falling or hold_falling table for the cell: entry-wise the larger
    of its tables for each output (each measured with that output's data-arc state).  Both
    constraints are the least offset that still works, so the cell needs the larger one:
    a data edge that keeps the larger value works for every output."""
    return worst_table(tables)


def constraint_outputs(c, pin: str) -> list[str]:
    """The outputs of cell ``c`` whose rail lists data pin ``pin`` in its data_arcs: each of
    them has its own setup/hold table of the pin (measured with its data-arc state)."""
    return [o for o in c.outputs if pin in c.rail_cell(o).data_arc_pins]


def cell_constraint(cell: str, outputs: dict, kind: str, pin: str,
                    listing: list[str]) -> list[list[float]]:
    """The cell's ``kind`` (setup_falling / hold_falling) table of data pin ``pin``:
    larger_constraint over the tables of every output of ``listing`` (constraint_outputs:
    the outputs whose rail lists the pin), each read from ``outputs[<output>][kind][pin]``.
    An output of ``listing`` without that table is an error (ValueError naming the cell, the
    output, the pin and the kind), never left out; so is an empty ``listing``."""
    if not listing:
        raise ValueError(f"{cell}: no output lists {pin} in its data_arcs ({kind})")
    tabs = []
    for o in listing:
        t = ((outputs.get(o) or {}).get(kind) or {}).get(pin)
        if t is None:
            raise ValueError(f"{cell}: output {o} has no {kind} table of data pin {pin} "
                             f"(its rail lists {pin} in data_arcs)")
        tabs.append(t)
    return larger_constraint(tabs)


# ------------------------------------------------------------------------------------ tasks
def rail_tasks(b, K, slews, loads, cds, ccs, add):
    """Add the tasks of one output (Bench b of that output's rail): VM, clock and data arcs,
    keeper, charge sharing, setup/hold; return the droop chunks (pattern lists).  Task keys
    K(<what>, ...) are the output's own (K holds cell, corner and output)."""
    c = b.c
    states = c.clock_arc_states()
    pins = c.data_arc_pins
    kinds = c.constraint_kinds
    add(K("vm"), lambda r: b.switching_point(), 0.4)
    for si, st in enumerate(states):
        for i, s in enumerate(slews):
            add(K("clock", si, i), lambda r, st=st, s=s: b.clk_arc_row(st, s, loads), 0.3 * len(loads))
    for pin in pins:
        for i, s in enumerate(slews):
            add(K("data", pin, i), lambda r, pin=pin, s=s: b.data_arc_row(pin, s, loads),
                0.25 * len(loads))
    add(K("keep_s"), lambda r: b.keeper_static(), 0.3)
    add(K("keep_t"), lambda r: b.keeper_transient(r[K("vm")]), 0.3, [K("vm")])
    droop = c.charge_sharing_patterns()
    chunks = [droop[i:i + DROOP_CHUNK] for i in range(0, len(droop), DROOP_CHUNK)]
    for n, ch in enumerate(chunks):
        add(K("droop", n), lambda r, ch=ch: b.droop_runs(ch), 0.6 * len(ch))
    if kinds:
        groups = c.constraint_groups or [[p] for p in pins]
        first = {p: g[0] for g in groups for p in g}
        for pin in pins:
            ref = first.get(pin, pin)
            data_keys = [K("data", pin, i) for i in range(len(slews))]
            ref_keys = [K("data", ref, i) for i in range(len(slews))] if ref != pin else []
            for i, ds in enumerate(cds):
                # the rows the predictor interpolates between (it reads only those)
                near = set(interp_points(ds, slews))
                dk = [k for n, k in enumerate(data_keys) if n in near]
                rk = [k for n, k in enumerate(ref_keys) if n in near]
                ck = [K("clock", si, n) for si in range(len(states))
                      for n in interp_points(ccs[0], slews)]
                def con(r, pin=pin, ref=ref, i=i, ds=ds, data_keys=data_keys, ref_keys=ref_keys):
                    def rows(keys):
                        return [r.get(k) for k in keys]
                    clk_rows = [rows([K("clock", si, n) for n in range(len(slews))])
                                for si in range(len(states))]
                    rf = (rows(ref_keys), r[K("con", ref, i)]) if ref != pin else None
                    pred = predictor(slews, rows(data_keys), clk_rows, ds, ccs, rf)
                    return b.constraint_row(pin, ds, ccs, kinds, pred)
                extra = rk + [K("con", ref, i)] if ref != pin else []
                add(K("con", pin, i), con, 1.5 * len(ccs), dk + ck + extra)
    return chunks


def assemble_rail(b, K, R, slews, loads, cds, chunks, corner) -> tuple[dict, dict]:
    """The figures of one output from the finished tasks: (its results.json entry under
    `outputs`, its setup/hold search counts)."""
    c = b.c
    states = c.clock_arc_states()
    pins = c.data_arc_pins
    kinds = c.constraint_kinds

    def grid(fn):
        return [[fn(i, j) for j in range(len(loads))] for i in range(len(slews))]
    per_state = {}
    for si, st in enumerate(states):
        rows = [R[K("clock", si, i)] for i in range(len(slews))]
        per_state[b.state_name(st)] = {
            "state": st,
            "cell_rise": grid(lambda i, j: rows[i][j]["dr"]),
            "rise_transition": grid(lambda i, j: rows[i][j]["tr"]),
            "cell_fall": grid(lambda i, j: rows[i][j]["df"]),
            "fall_transition": grid(lambda i, j: rows[i][j]["tf"]),
        }
    tabs = list(per_state.values())
    clk_arc = {k: worst_table([t[k] for t in tabs])
               for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    data = {}
    for pin in pins:
        rows = [R[K("data", pin, i)] for i in range(len(slews))]
        data[pin] = {"side_inputs": c.data_arc_state(pin),
                     "cell_rise": grid(lambda i, j: rows[i][j]["dr"]),
                     "rise_transition": grid(lambda i, j: rows[i][j]["tr"])}
    con = {k: {} for k in kinds}
    search = {"runs": 0, "entries": 0, "max_runs": 0, "setup_runs": 0, "hold_runs": 0}
    for pin in pins:
        rows = [R[K("con", pin, i)] for i in range(len(cds))]
        for k in kinds:
            con[k][pin] = [[e[k] for e in row] for row in rows]
        for row in rows:
            for e in row:
                search["runs"] += e["runs"]
                search["entries"] += 1
                search["max_runs"] = max(search["max_runs"], e["runs"])
                search["setup_runs"] += e.get("setup_runs", 0)
                search["hold_runs"] += e.get("hold_runs", 0)
    dr = {}
    for n in range(len(chunks)):
        for k, r in R[K("droop", n)].items():
            dr[c.pattern_name(k)] = {"xmin": r["xmin"], "ymax": r["ymax"], "xend": r["xend"],
                                     "droop": corner.vdd - r["xmin"]}
    vm = R[K("vm")]
    out = {
        "dynamic": c.dynamic,
        "clk_arc": clk_arc,
        "clk_arc_per_state": per_state,
        "data_arcs": data,
        "vm": vm,
        "keeper": {"static_vx": R[K("keep_s")], "static_margin": vm - R[K("keep_s")],
                   "t_x_cross_vm": R[K("keep_t")]},
    }
    out.update(con)
    if dr:
        wp = worst_droop(dr)
        out["droop"] = {"patterns": dr, "worst_pattern": wp, "worst_droop": dr[wp]["droop"],
                        "worst_xmin": dr[wp]["xmin"], "margin_vs_vm": dr[wp]["xmin"] - vm}
    return out, search


def cell_corner_tasks(c, dut, corner, axes, tasks, deps, weights):
    """Add the tasks of one cell and corner (each output's, then the cell-wide ones); return
    the function that assembles them."""
    cb = Bench(c, dut, corner)          # cell-wide benches (pin capacitance: first output's states)
    rails = {o: Bench(c, dut, corner, o) for o in c.outputs}
    ns, pf = 1e-9, 1e-12
    slews = [s * ns for s in axes["slew_ns"]]
    loads = [x * pf for x in axes["load_pf"]]
    cds = [s * ns for s in axes["constraint_data_ns"]]
    ccs = [s * ns for s in axes["constraint_clk_ns"]]
    cap_slew = slews[1]
    K = lambda *a: (c.name, corner.name) + a

    def add(key, fn, w, dep=()):
        tasks[key] = fn
        deps[key] = tuple(dep)
        weights[key] = w

    def KO(o):
        return lambda *a: K(o, *a)
    chunks = {o: rail_tasks(b, KO(o), slews, loads, cds, ccs, add) for o, b in rails.items()}
    for pin in c.inputs + [c.clock]:
        add(K("cap", pin), lambda r, pin=pin: cb.pin_cap(pin, cap_slew), 0.4)
    add(K("leak"), lambda r: cb.leakage(), 0.04 * 2 * len(c.leakage_patterns()))
    for mode in ("pre", "eval"):
        add(K("func", mode), lambda r, mode=mode: cb.function_run(mode),
            0.15 * len(c.function_patterns()))

    def assemble(R, exp) -> dict:
        outputs = {}
        search = {"runs": 0, "entries": 0, "max_runs": 0, "setup_runs": 0, "hold_runs": 0}
        for o, b in rails.items():
            outputs[o], s = assemble_rail(b, KO(o), R, slews, loads, cds, chunks[o], corner)
            for k in search:
                search[k] = max(search[k], s[k]) if k == "max_runs" else search[k] + s[k]
        caps = {pin: R[K("cap", pin)] for pin in c.inputs + [c.clock]}
        func = {}
        for mode in ("pre", "eval"):
            sim = R[K("func", mode)]
            func[mode] = {"mismatches": compare(c, sim, exp, corner.vdd),
                          "samples": {c.pattern_name(k): sim[k] for k in sim}}
        out = {
            "cell": c.name,
            "corner": {"name": corner.name, "section": corner.section, "supply_v": corner.vdd,
                       "temp": corner.temp},
            "axes": axes,
            "cap_slew_ns": axes["slew_ns"][1],
            "pin_cap": caps,
            "leakage": R[K("leak")],
            "function": func,
            "constraint_search": search,
        }
        # the cell's setup/hold of each data pin: the larger over the outputs whose rail
        # lists the pin (each of them must have its table: cell_constraint)
        for kind in c.constraint_kinds:
            pins = [p for p in c.inputs if constraint_outputs(c, p)]
            out[kind] = {p: cell_constraint(c.name, outputs, kind, p, constraint_outputs(c, p))
                         for p in pins}
        out["outputs"] = outputs
        return out
    return assemble


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--leakage-corner", action="append", default=[],
                    help="a corner where only the standby leakage is simulated")
    ap.add_argument("--cell", action="append", help="default: every cell of cells/list.txt")
    build_default = Path(os.environ.get("IDOM_BUILD", ROOT / "build"))
    ap.add_argument("--build", default=str(build_default))
    ap.add_argument("--netlist", help="netlist of the one --cell (default build/extract/<cell>.spice)")
    ap.add_argument("--gds", help="layout of the one --cell (default build/gds/<cell>.gds)")
    ap.add_argument("--schematic", action="store_true",
                    help="use the hand-written CDL instead (development only; CI never does)")
    ap.add_argument("--out", help="default <build>/char")
    a = ap.parse_args(argv)
    build = Path(a.build)
    out = Path(a.out) if a.out else build / "char"
    names = a.cell or cell_names(kinds=ROW_KINDS + SEQ_KINDS)
    if (a.netlist or a.gds) and len(names) != 1:
        ap.error("--netlist and --gds need exactly one --cell")
    corners = [get_corner(cn) for cn in a.corner]
    leak_corners = [get_corner(cn) for cn in a.leakage_corner]
    targets = [out / k.name / n / "results.json" for k in corners for n in names]
    targets += [out / k.name / n / "leakage.json" for k in leak_corners for n in names]
    for t in targets:
        if t.exists():
            t.unlink()
    os.environ.setdefault("IDOM_CHAR_RUN", str(out / "runs"))
    axes = kit_axes()
    tasks, deps, weights, assemblers, meta = {}, {}, {}, {}, {}
    mpw_axes = None
    for n in names:
        c = load_cell(n)
        if a.schematic:
            src = c.schematic
            dut = load_schematic(src, c)
        else:
            src = Path(a.netlist) if a.netlist else build / "extract" / f"{n}.spice"
            dut = load_extracted(src, c)
        area = gds_area(Path(a.gds) if a.gds else build / "gds" / f"{n}.gds", n)
        meta[n] = (c, {"kind": dut.kind, "file": label(src, ROOT, build), "sha256": sha256(src),
                       "ports": dut.ports}, area)
        if c.kind in SEQ_KINDS:
            # a flop: the sequential benches (char/seq.py), the same results.json files
            from char import seq
            mpw_axes = mpw_axes or seq.seq_axes(axes)
            for k in corners:
                assemblers[(n, k.name)] = seq.seq_corner_tasks(c, dut, k, axes, tasks, deps,
                                                               weights, mpw_axes)
            for k in leak_corners:
                tasks[(n, k.name, "leak")] = seq.seq_leak_task(c, dut, k)
                weights[(n, k.name, "leak")] = seq.LEAK_WEIGHT
            continue
        tasks[(n, "model")] = lambda r, c=c: expected(c, out / "verilog" / c.name)
        weights[(n, "model")] = 0.2
        for k in corners:
            assemblers[(n, k.name)] = cell_corner_tasks(c, dut, k, axes, tasks, deps, weights)
        for k in leak_corners:
            b = Bench(c, dut, k)
            tasks[(n, k.name, "leak")] = lambda r, b=b: b.leakage()
            weights[(n, k.name, "leak")] = 0.04 * 2 * len(c.leakage_patterns())
    n_workers = scheduler.cores()
    print(f"characterisation: {len(names)} cells x {len(corners)} corners, {len(tasks)} tasks, "
          f"{n_workers} ngspice runs at a time", flush=True)
    t0 = time.time()
    run = scheduler.run_detail(tasks, deps, weights.get, n_workers)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "tasks.tsv", "w") as f:
        f.write("start_s\tend_s\twall_s\ttask\n")
        for k in sorted(run.results, key=lambda k: run.start[k]):
            f.write(f"{run.start[k]:.2f}\t{run.end[k]:.2f}\t{run.duration(k):.2f}\t"
                    f"{'/'.join(str(x) for x in k)}\n")
    busy = sum(run.duration(k) for k in run.results)
    cp, chain = run.critical_path()
    print(f"characterisation: {run.wall:.1f} s wall, {busy:.1f} s of task time on {n_workers} "
          f"workers, critical path {cp:.1f} s: {' -> '.join('/'.join(map(str, k)) for k in chain)}")
    for (n, cn), assemble in assemblers.items():
        c, net, area = meta[n]
        res = assemble(run.results, run.results.get((n, "model")))
        res["netlist"] = net
        res["area"] = area
        per = [run.duration(k) for k in run.results if k[:2] == (n, cn)]
        res["cost"] = {"task_s": round(sum(per), 2), "tasks": len(per)}
        p = out / cn / n / "results.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(res, indent=1))
        print(f"wrote {p} ({res['cost']['task_s']:.0f} s of task time, "
              f"{res['constraint_search']['runs']} setup/hold runs)")
    for k in leak_corners:
        for n in names:
            c, net, area = meta[n]
            p = out / k.name / n / "leakage.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps({"cell": n, "corner": {"name": k.name, "section": k.section,
                                                           "supply_v": k.vdd, "temp": k.temp},
                                     "netlist": net, "leakage": run.results[(n, k.name, "leak")]},
                                    indent=1))
            print(f"wrote {p}")
    print(f"characterisation: done in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
