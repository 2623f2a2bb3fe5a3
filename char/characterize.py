"""Characterise idom_ao32_1 at one or more corners from the extracted netlist.

    python -m char.characterize --corner typ_1p20V_25C [--corner ...]
        [--netlist build/extract/idom_ao32_1.spice] [--gds build/gds/idom_ao32_1.gds]
        [--out build/char]

Writes <out>/<corner>/results.json (SI units: s, F, W, V).  Every figure comes from the
netlist given (the extracted one in the build); a failing or missing measurement stops the
run with an error.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
import time
from pathlib import Path

from char import benches as B
from char import spice
from char.corners import get as get_corner
from char.function import compare, expected
from char.liberty_parse import kit_liberty, parse_file, template_axes
from char.netlist import load_extracted, load_schematic

CELL = "idom_ao32_1"
ROW_HEIGHT = 3.78


def kit_axes() -> dict:
    """Slew/load axes of the kit's typ Liberty (templates TIMING_DELAY_7x7ds1 and
    CONSTRAINT_4x4), in ns and pF as written there."""
    lib = parse_file(kit_liberty("typ_1p20V_25C"))
    slew, load = template_axes(lib, "TIMING_DELAY_7x7ds1")
    c1, c2 = template_axes(lib, "CONSTRAINT_4x4")
    return {"slew_ns": slew, "load_pf": load, "constraint_data_ns": c1, "constraint_clk_ns": c2}


def gds_area(gds: Path) -> dict:
    """Width and height from the prBoundary (189/4) of the top cell; a cell without one, or
    whose height is not the row height, is an error."""
    import klayout.db as db
    if not gds.is_file():
        raise FileNotFoundError(f"GDS missing: {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(CELL)
    if cell is None:
        raise RuntimeError(f"no cell {CELL} in {gds}")
    li = ly.find_layer(189, 4)
    r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    if r.is_empty():
        raise RuntimeError(f"{gds}: {CELL} has no prBoundary (189/4)")
    box = r.bbox()
    source = "prBoundary 189/4"
    width = round(box.width() * ly.dbu, 4)
    height = round(box.height() * ly.dbu, 4)
    if abs(height - ROW_HEIGHT) > 1e-6:
        raise RuntimeError(f"{gds}: prBoundary height {height} um is not the row height {ROW_HEIGHT} um")
    return {"width_um": width, "height_um": height, "area_um2": round(width * ROW_HEIGHT, 4),
            "source": source}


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


def characterize(dut, corner_name: str, axes: dict, model_v: Path, workdir: Path,
                 log=print) -> dict:
    c = get_corner(corner_name)
    ns, pf = 1e-9, 1e-12
    slews = [s * ns for s in axes["slew_ns"]]
    loads = [l * pf for l in axes["load_pf"]]
    cds = [s * ns for s in axes["constraint_data_ns"]]
    ccs = [s * ns for s in axes["constraint_clk_ns"]]
    stacks = {"A": {"A1": 1, "A2": 1, "A3": 1, "B1": 0, "B2": 0},
              "B": {"A1": 0, "A2": 0, "A3": 0, "B1": 1, "B2": 1}}
    t0 = time.time()

    vm = B.switching_point(dut, c)
    tasks = []
    # longest first: the constraint tables run sequentially inside each task
    for kind in ("setup", "hold"):
        for stack in (("A1", "A2", "A3"), ("B1", "B2")):
            tasks.append(("con", (stack, kind)))
    for st in stacks:
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                tasks.append(("clk", (st, i, j)))
    for pin in B.INPUTS:
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                tasks.append(("data", (pin, i, j)))
    for pin in B.INPUTS + ["CLK"]:
        tasks.append(("cap", pin))
    tasks.append(("leak", None))
    tasks.append(("keep_s", None))
    tasks.append(("keep_t", None))
    for mode in ("pre", "eval"):
        tasks.append(("func", mode))
    for k in range(32):
        if not B.func(B.pattern_bits(k)):
            tasks.append(("droop", k))

    def do(t):
        kind, a = t
        if kind == "con":
            stack, ck = a
            return B.constraint_stack(dut, c, list(stack), ck, cds, ccs)
        if kind == "clk":
            st, i, j = a
            return B.clk_arc(dut, c, slews[i], loads[j], stacks[st], f"{st}_{i}{j}")
        if kind == "data":
            pin, i, j = a
            return B.data_arc(dut, c, pin, slews[i], loads[j], f"{pin}_{i}{j}")
        if kind == "cap":
            return B.pin_cap(dut, c, a, CAP_SLEW_NS * ns)
        if kind == "leak":
            return B.leakage(dut, c)
        if kind == "keep_s":
            return B.keeper_static(dut, c)
        if kind == "keep_t":
            return B.keeper_transient(dut, c, vm)
        if kind == "func":
            return B.function_run(dut, c, a)
        if kind == "droop":
            return B.droop_run(dut, c, a)
        raise ValueError(kind)

    results = spice.run_many(tasks, do)
    R = dict(zip([(k, str(a)) for k, a in tasks], results))

    def grid(fn):
        return [[fn(i, j) for j in range(len(loads))] for i in range(len(slews))]

    per_stack = {}
    for st in stacks:
        per_stack[st] = {
            "cell_rise": grid(lambda i, j: R[("clk", str((st, i, j)))]["dr"]),
            "rise_transition": grid(lambda i, j: R[("clk", str((st, i, j)))]["tr"]),
            "cell_fall": grid(lambda i, j: R[("clk", str((st, i, j)))]["df"]),
            "fall_transition": grid(lambda i, j: R[("clk", str((st, i, j)))]["tf"]),
        }
    clk_arc = {k: worst_table([per_stack[st][k] for st in stacks]) for k in per_stack["A"]}
    data = {}
    for pin in B.INPUTS:
        data[pin] = {
            "side_inputs": B.side_inputs(pin),
            "cell_rise": grid(lambda i, j: R[("data", str((pin, i, j)))]["dr"]),
            "rise_transition": grid(lambda i, j: R[("data", str((pin, i, j)))]["tr"]),
        }
    setup, hold, con_runs = {}, {}, 0
    for kind, store in (("setup", setup), ("hold", hold)):
        for stack in (("A1", "A2", "A3"), ("B1", "B2")):
            tabs, n = R[("con", str((stack, kind)))]
            store.update(tabs)
            con_runs += n
    if sorted(setup) != sorted(B.INPUTS) or sorted(hold) != sorted(B.INPUTS):
        raise RuntimeError("setup/hold tables missing for some pins")
    caps = {pin: R[("cap", pin)] for pin in B.INPUTS + ["CLK"]}
    leak = R[("leak", "None")]

    # function against the Verilog model
    exp = expected(model_v, workdir / "verilog")
    func = {}
    for mode in ("pre", "eval"):
        sim = R[("func", mode)]
        func[mode] = {"mismatches": compare(sim, exp, c.vdd),
                      "samples": {B.pattern_name(k): sim[k] for k in range(32)}}
    # charge sharing
    droop = {}
    for k in range(32):
        if B.func(B.pattern_bits(k)):
            continue
        r = R[("droop", str(k))]
        droop[B.pattern_name(k)] = {"xmin": r["xmin"], "ymax": r["ymax"], "xend": r["xend"],
                                    "droop": c.vdd - r["xmin"]}
    wp = worst_droop(droop)
    keeper_vx = R[("keep_s", "None")]
    keeper_t = R[("keep_t", "None")]
    log(f"{corner_name}: {len(tasks)} tasks, {con_runs} setup/hold runs, {time.time() - t0:.0f} s")
    return {
        "corner": {"name": c.name, "section": c.section, "vdd": c.vdd, "temp": c.temp},
        "axes": axes,
        "cap_slew_ns": CAP_SLEW_NS,
        "clk_arc": clk_arc,
        "clk_arc_per_stack": per_stack,
        "data_arcs": data,
        "setup_falling": setup,
        "hold_falling": hold,
        "pin_cap": caps,
        "leakage": leak,
        "vm": vm,
        "function": func,
        "droop": {"patterns": droop, "worst_pattern": wp, "worst_droop": droop[wp]["droop"],
                  "worst_xmin": droop[wp]["xmin"], "margin_vs_vm": droop[wp]["xmin"] - vm},
        "keeper": {"static_vx": keeper_vx, "static_margin": vm - keeper_vx,
                   "t_x_cross_vm": keeper_t},
    }


CAP_SLEW_NS = 0.0966  # second slew index of the kit's tables, for the pin capacitance runs


def worst_table(tables: list[list[list[float]]]) -> list[list[float]]:
    """Entry-wise maximum of equally shaped tables (the slower stack at each point)."""
    shape = (len(tables[0]), len(tables[0][0]))
    for t in tables:
        if (len(t), len(t[0])) != shape or any(len(r) != shape[1] for r in t):
            raise ValueError("tables of different shapes")
    return [[max(t[i][j] for t in tables) for j in range(shape[1])] for i in range(shape[0])]


def worst_droop(droop: dict[str, dict]) -> str:
    """Pattern with the lowest minimum of V(X) (the largest droop)."""
    if not droop:
        raise ValueError("no droop results")
    return min(droop, key=lambda k: droop[k]["xmin"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", required=True)
    root = Path(__file__).resolve().parent.parent
    build = Path(os.environ.get("IDOM_BUILD", root / "build"))
    ap.add_argument("--netlist", default=str(build / "extract" / f"{CELL}.spice"))
    ap.add_argument("--schematic", action="store_true",
                    help="use the hand-written CDL instead (development only; CI never does)")
    ap.add_argument("--gds", default=str(build / "gds" / f"{CELL}.gds"))
    ap.add_argument("--model", default=str(root / "cells" / CELL / f"{CELL}.v"))
    ap.add_argument("--out", default=str(build / "char"))
    a = ap.parse_args(argv)
    if a.schematic:
        src = root / "cells" / CELL / f"{CELL}.cdl"
        dut = load_schematic(src)
    else:
        src = Path(a.netlist)
        dut = load_extracted(src)
    area = gds_area(Path(a.gds))
    axes = kit_axes()
    out = Path(a.out)
    os.environ.setdefault("IDOM_CHAR_RUN", str(out / "runs"))
    for cn in a.corner:
        res = characterize(dut, cn, axes, Path(a.model), out / cn)
        res["netlist"] = {"kind": dut.kind, "file": label(src, root, build),
                          "sha256": sha256(src), "ports": dut.ports}
        res["area"] = area
        (out / cn).mkdir(parents=True, exist_ok=True)
        (out / cn / "results.json").write_text(json.dumps(res, indent=1))
        print(f"wrote {out / cn / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
