"""Block physical gate: the flow's 6_final.gds exists and holds our real cells, kit DRC is clean,
kit LVS matches (deep mode, strict ports) against the block CDL (which holds the library CDL),
every instance of a library cell is dont_touch in the final database, and the verdicts fail on
a missing GDS, an LVS log without the match line, a DRC report with an item, a schematic with
two domino inputs swapped, and one with the two outputs of the dual-rail XOR swapped. The
domino instances are the instances of the cells of cells/list.txt in the block's source; their
pins come from the cells' descriptions. The registers (launch and capture flops) are the
instances of the library's sequential cells (cells.describe.cell_names(kinds=SEQ_KINDS)) in the
source; their layout, schematic and dont_touch are checked like the domino cells'."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import BUILD, CELLS, ROOT, need
from block import signoff as bso
from block import sta
from block.spec_check import load_spec
from cells.describe import SEQ_KINDS, cell_names, load
from signoff import drc as sdrc
from signoff import kit
from signoff import lvs as slvs

RES = BUILD / "block" / "flow" / "results" / "ihp-sg13g2" / "idom_block" / "base"
GDS = RES / "6_final.gds"
LVS_DIR = BUILD / "block" / "lvs"
DRC_DIR = BUILD / "block" / "drc"
NETLIST = LVS_DIR / "idom_block.cdl"
# {instance: cell} of the library's cells in the block's source; the spec lists the instances
DOMINO = sta.domino_instances((ROOT / "block" / "src" / "idom_block.v").read_text())
INSTANCES = sorted(DOMINO)
USED = sorted(set(DOMINO.values()))
# the library's sequential cells and their instances (the registers) in the block's source
SEQS = cell_names(kinds=SEQ_KINDS)
ROWCELLS = CELLS + SEQS
REGS = sta.register_instances((ROOT / "block" / "src" / "idom_block.v").read_text())
REG_USED = sorted(set(REGS.values()))


def test_source_instances_are_the_spec():
    assert INSTANCES == sorted(load_spec(ROOT / "block" / "spec.yaml")["domino_instances"])
    assert USED and set(USED) <= set(CELLS)
    assert sorted(REGS) == sorted(load_spec(ROOT / "block" / "spec.yaml")["register_instances"])
    assert REG_USED and set(REG_USED) <= set(SEQS)


def verdict(name: str) -> dict:
    return kit.read_verdict(need(BUILD / "block" / f"{name}.json"))


def test_final_gds_exists():
    assert need(GDS).stat().st_size > 0


def test_drc_clean():
    v = verdict("drc")
    assert v["ok"], v["reason"]
    assert Path(v["gds"]).resolve() == GDS.resolve()
    assert v["items"] == {}


def test_lvs_match():
    v = verdict("lvs")
    assert v["ok"], v["reason"]
    assert Path(v["gds"]).resolve() == GDS.resolve()
    assert v["target"] == "idom_block" and Path(v["netlist"]).resolve() == NETLIST.resolve()
    # the verdict again from the files, not from the JSON
    assert slvs.judge_lvs(LVS_DIR, GDS.stem, v["returncode"]).ok


@pytest.mark.parametrize("cell", USED + REG_USED)
def test_block_uses_our_cell_layout(cell):
    """Each library cell inside 6_final.gds is, shape for shape, build/gds/<cell>.gds."""
    a, b = kdb.Layout(), kdb.Layout()
    a.read(str(need(GDS)))
    b.read(str(need(BUILD / "gds" / f"{cell}.gds")))
    ca, cb = a.cell(cell), b.cell(cell)
    assert ca is not None and cb is not None
    assert a.dbu == b.dbu
    layers = set()
    for lay in (a, b):
        for li in lay.layer_indexes():
            info = lay.get_info(li)
            layers.add((info.layer, info.datatype))
    for ld in sorted(layers):
        ra = kdb.Region(ca.begin_shapes_rec(a.find_layer(*ld))) if a.find_layer(*ld) is not None else kdb.Region()
        rb = kdb.Region(cb.begin_shapes_rec(b.find_layer(*ld))) if b.find_layer(*ld) is not None else kdb.Region()
        assert (ra ^ rb).is_empty(), f"layer {ld} differs"


def test_netlist_holds_the_library_cdl():
    """The block's LVS netlist holds the library CDL (every cell's hand-written schematic) and
    the domino instances and the registers, each of its own cell."""
    text = need(NETLIST).read_text()
    assert need(BUILD / "cdl" / "idom.cdl").read_text() in text
    for c in ROWCELLS:
        assert load(c).schematic.read_text() in text, c
    inst = {t[0]: t[-1] for t in bso.cdl_instances(text) if t[-1] in ROWCELLS}
    assert inst == {f"X{i}": c for i, c in {**DOMINO, **REGS}.items()}


def test_domino_instances_survive_in_netlist():
    assert sta.domino_instances(need(RES / "6_final.v").read_text()) == DOMINO


def test_registers_survive_in_netlist():
    assert sta.register_instances(need(RES / "6_final.v").read_text()) == REGS


# ------------------------------------------------------------------ verdicts fail when they must

def test_missing_gds_fails(tmp_path):
    r = slvs.run_lvs(tmp_path / "6_final.gds", "idom_block", need(NETLIST), tmp_path / "lvs")
    assert not r.ok and "GDS missing" in r.reason
    r = sdrc.run_drc(tmp_path / "6_final.gds", "idom_block", tmp_path / "drc")
    assert not r.ok and "GDS missing" in r.reason


def test_lvs_log_without_match_line_fails(tmp_path):
    log = need(LVS_DIR / f"{GDS.stem}.log")
    text = log.read_text()
    assert slvs.MATCH_LINE in text
    (tmp_path / log.name).write_text(text.replace(slvs.MATCH_LINE, ""))
    res = slvs.judge_lvs(tmp_path, GDS.stem, 0)
    assert not res.ok and "Congratulations" in res.reason


def test_lvs_log_missing_fails(tmp_path):
    assert not slvs.judge_lvs(tmp_path, GDS.stem, 0).ok


def test_drc_report_with_an_item_fails(tmp_path):
    for p in need(DRC_DIR).iterdir():
        if p.is_file():
            shutil.copy(p, tmp_path / p.name)
    lyrdb = tmp_path / f"{GDS.stem}_idom_block_full.lyrdb"
    assert sdrc.judge_drc(tmp_path, GDS.stem, "idom_block", 0).ok
    text = lyrdb.read_text()
    _, cats, _ = sdrc.parse_lyrdb(lyrdb)
    cat = sorted(cats)[0]
    item = (f"<item><tags/><category>'{cat}'</category><cell>idom_block</cell><visited>false</visited>"
            f"<multiplicity>1</multiplicity><values/></item>")
    text = text.replace("<items/>", f"<items>{item}</items>") if "<items/>" in text else \
        text.replace("<items>", f"<items>{item}", 1)
    lyrdb.write_text(text)
    res = sdrc.judge_drc(tmp_path, GDS.stem, "idom_block", 0)
    assert not res.ok and "violation" in res.reason


def swap_instance_nets(text: str, inst: str, d, pa: str, pb: str) -> str:
    """The block schematic with the nets on pins ``pa`` and ``pb`` of instance ``inst`` (of
    cell description ``d``) swapped (its continuation lines joined into one)."""
    ia, ib = (d.port_order.index(p) + 1 for p in (pa, pb))
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(f"X{inst} "))
    j = i + 1                                   # the instance's continuation lines (+ ...)
    while j < len(lines) and lines[j].startswith("+"):
        j += 1
    joined = " ".join([lines[i]] + [ln[1:] for ln in lines[i + 1:j]]).split()
    assert len(joined) == len(d.port_order) + 2 and joined[-1] == d.name, joined
    assert joined[ia] != joined[ib]
    joined[ia], joined[ib] = joined[ib], joined[ia]
    lines[i:j] = [" ".join(joined)]
    return "\n".join(lines) + "\n"


def lvs_of_swap(tmp_path, inst: str, pa: str, pb: str):
    d = load(DOMINO[inst])
    bad = tmp_path / "idom_block.cdl"
    bad.write_text(swap_instance_nets(need(NETLIST).read_text(), inst, d, pa, pb))
    return slvs.run_lvs(need(GDS), "idom_block", bad, tmp_path / "lvs")


def test_lvs_swapped_domino_inputs_fail(tmp_path):
    """The block schematic with the nets of the first and the last data input of the second
    domino instance swapped must not match the layout."""
    inst = INSTANCES[1]
    d = load(DOMINO[inst])
    r = lvs_of_swap(tmp_path, inst, d.inputs[0], d.inputs[-1])
    # a mismatch of a run that went to its end, not a crash
    assert not r.ok and r.log is not None and r.returncode == 0, r.reason
    assert "don't match" in r.reason, r.reason


def test_lvs_swapped_outputs_of_a_dual_rail_instance_fail(tmp_path):
    """Both rails of the XOR are routed to their own capture flops: the block schematic with
    the nets of its two outputs (Y, Y_N) swapped must not match the layout."""
    multi = [i for i in INSTANCES if len(load(DOMINO[i]).outputs) > 1]
    assert multi, "no instance of a cell with several outputs in the block"
    d = load(DOMINO[multi[0]])
    r = lvs_of_swap(tmp_path, multi[0], d.outputs[0], d.outputs[1])
    assert not r.ok and r.log is not None and r.returncode == 0, r.reason
    assert "don't match" in r.reason, r.reason


def dont_touch_state(odb: Path, tmp_path: Path) -> dict[str, str]:
    """{instance: '1' | '0'} for every instance of a row cell of the library (the domino and
    the sequential cells of cells/list.txt) in a database, read by openroad."""
    import subprocess
    exe = shutil.which("openroad")
    if not exe:
        pytest.fail("openroad not on PATH")
    tcl = tmp_path / "dt.tcl"
    tcl.write_text(f"read_db {{{need(odb)}}}\n"
                   "set cells {" + " ".join(ROWCELLS) + "}\n"
                   "foreach inst [[ord::get_db_block] getInsts] {\n"
                   "  if {[lsearch -exact $cells [[$inst getMaster] getName]] >= 0} {\n"
                   '    puts "DT [$inst getName] [$inst isDoNotTouch]"\n'
                   "  }\n"
                   "}\n"
                   'puts "DT_DONE"\n')
    p = subprocess.run([exe, "-no_init", "-exit", str(tcl)], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, cwd=tmp_path)
    assert p.returncode == 0 and "DT_DONE" in p.stdout, p.stdout[-500:]
    got = dict(ln.split()[1:3] for ln in p.stdout.splitlines() if ln.startswith("DT "))
    return got


def test_domino_cells_dont_touch_in_final_db(tmp_path):
    """Every instance of a library cell in 6_final.odb is dont_touch, and the resizer added
    none: they are the domino instances and the registers of the source."""
    assert dont_touch_state(RES / "6_final.odb", tmp_path) == \
        {i: "1" for i in INSTANCES + sorted(REGS)}


def test_dont_touch_query_sees_a_cell_without_it(tmp_path):
    """Before the floorplan hook (1_synth.odb) the cells are not dont_touch: the query says so."""
    assert dont_touch_state(RES / "1_synth.odb", tmp_path) == \
        {i: "0" for i in INSTANCES + sorted(REGS)}
