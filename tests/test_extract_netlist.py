"""Extraction gate: the Magic netlists of the build (C and RC), their devices against the
schematic, their ports, pre_layout=0, the per-net capacitance file, and a smoke transient in
ngspice. Each check is also shown to fail on a damaged copy of its input. The checks of the
build's outputs run on every cell of cells/list.txt; the damaged copies are made of CELL's."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from cells.describe import load
from conftest import BUILD, CELL, CELLS, need
from extract import magic_extract as mx
from extract import smoke, structure
from extract.netlist import NetlistError, collapse_resistors, parse, read_subckt

C = load(CELL)
CDL = C.schematic
YAML = C.yaml_path
NETLISTS = ["spice", "rc.spice"]
DESC = {n: load(n) for n in CELLS}


def ext_path(stem: str, cell: str = CELL) -> Path:
    return need(BUILD / "extract" / f"{cell}.{stem}")


def judge(path: Path, cell: str = CELL) -> dict:
    """The extraction's own checks on a written netlist (raises ExtractError)."""
    c = DESC.get(cell) or load(cell)
    sub = read_subckt(path, cell)
    if sub.res:
        sub = collapse_resistors(sub)
    return mx.check_extracted(sub, read_subckt(c.schematic, cell), c, path.name)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("stem", NETLISTS)
def test_ports_in_schematic_order(stem, cell):
    sub = read_subckt(ext_path(stem, cell), cell)
    assert sub.ports == read_subckt(DESC[cell].schematic, cell).ports


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("stem", NETLISTS)
def test_devices_match_schematic(stem, cell):
    c = DESC[cell]
    names = judge(ext_path(stem, cell), cell)
    assert set(names) == {*c.port_order, *c.dynamic_nets, c.foot_net, *c.inner_nets}
    if cell == CELL:
        assert set(names) >= {"DYN", "FOOT", "n1", "n2", "n3", "Y"}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("stem", NETLISTS)
def test_pre_layout_zero_on_every_device(stem, cell):
    p = ext_path(stem, cell)
    assert mx.missing_pre_layout(p) == []
    # parallel fingers count once, as the schematic's ng line writes them
    # (the RC netlist's resistors shorted first, as the device check does)
    from extract.magic_extract import merge_fingers
    from extract.netlist import collapse_resistors
    ext = collapse_resistors(read_subckt(p, cell))
    assert len(merge_fingers(ext.mos)) == len(read_subckt(DESC[cell].schematic, cell).mos)


@pytest.mark.parametrize("cell", CELLS)
def test_rc_netlist_has_resistors_and_c_netlist_none(cell):
    assert read_subckt(ext_path("rc.spice", cell), cell).res
    assert not read_subckt(ext_path("spice", cell), cell).res
    assert read_subckt(ext_path("spice", cell), cell).caps


def test_pre_layout_check_sees_one_missing(tmp_path):
    text = ext_path("spice").read_text()
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("X"))
    lines[i] = lines[i].replace(" pre_layout=0", "")
    p = tmp_path / "m.spice"
    p.write_text("\n".join(lines) + "\n")
    assert mx.missing_pre_layout(p) == [lines[i].split()[0]]


@pytest.mark.parametrize("param,delta", [("w", 5e-9), ("w", -5e-9), ("l", 5e-9), ("l", -5e-9)])
def test_device_check_sees_one_device_5nm_off(tmp_path, param, delta):
    text = ext_path("spice").read_text()
    lines = text.splitlines()
    # the third device line only; every other device stays right
    idx = [k for k, l in enumerate(lines) if l.startswith("X")][2]

    def bump(m):
        v = float(m.group(2)) * {"u": 1e-6, "n": 1e-9}[m.group(3)] + delta
        return f" {m.group(1)}={v * 1e9:.1f}n"
    new, n = re.subn(rf" ({param})=([0-9.]+)([un])\b", bump, lines[idx], count=1)
    assert n == 1
    lines[idx] = new
    p = tmp_path / "w.spice"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(mx.ExtractError) as e:
        judge(p)
    assert str(e.value).count("differs from schematic") == 1, str(e.value)


def test_device_check_sees_a_missing_device(tmp_path):
    text = ext_path("spice").read_text()
    lines = [l for l in text.splitlines()]
    idx = [k for k, l in enumerate(lines) if l.startswith("X")][0]
    del lines[idx]
    p = tmp_path / "d.spice"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(mx.ExtractError):
        judge(p)


@pytest.mark.parametrize("port", ["A1", "CLK", "VSS"])
def test_port_check_sees_one_missing_port(tmp_path, port):
    text = ext_path("spice").read_text()
    new, n = re.subn(rf"^(\.subckt {CELL}.*) {port}\b", r"\1", text, count=1, flags=re.M)
    assert n == 1
    p = tmp_path / "p.spice"
    p.write_text(new)
    with pytest.raises(mx.ExtractError) as e:
        judge(p)
    assert f"'{port}'" in str(e.value)


def test_garbled_netlist_is_refused(tmp_path):
    text = ext_path("spice").read_text()
    p = tmp_path / "g.spice"
    p.write_text(text.replace("\nC0 ", "\nK0 garbage\nC0 ", 1))
    assert "K0 garbage" in p.read_text()
    with pytest.raises(NetlistError):
        read_subckt(p, CELL)


@pytest.mark.parametrize("cell", CELLS)
def test_caps_json_names_every_net_and_matches_netlist(cell):
    c = DESC[cell]
    data = json.loads(ext_path("caps.json", cell).read_text())
    sub = read_subckt(ext_path("spice", cell), cell)
    nets = data["nets"]
    assert set(nets) == {*c.port_order, *c.dynamic_nets, c.foot_net, *c.inner_nets}
    for n in [*c.dynamic_nets, *c.outputs, c.foot_net, *c.inner_nets]:
        assert n in nets, n
        e = nets[n]["extracted_net"]
        assert e in sub.nets()
        total = sum(c.value for c in sub.caps if e in (c.a, c.b) and c.a != c.b) * 1e15
        assert nets[n]["total_fF"] == pytest.approx(total, abs=1e-5)
        assert nets[n]["total_fF"] == pytest.approx(sum(nets[n]["by_neighbour_fF"].values()),
                                                    abs=1e-4)
        assert nets[n]["total_fF"] > 0
    # each dynamic node is the net of the structure check
    r = structure.run(ext_path("spice", cell), c.yaml_path, cell)
    for rail in c.rails:
        assert (nets[rail.dynamic]["extracted_net"]
                == r.nets[f"{structure.DYNAMIC_NODE}:{rail.output}"])
    assert nets[c.foot_net]["extracted_net"] == r.nets[structure.FOOT_NODE]
    assert data["units"] == "fF"


def test_net_caps_sums_both_sides():
    sub = parse(".subckt t a b c\nC1 a b 1f\nC2 b a 2f\nC3 a c 4f\nC4 b c 8f\n.ends\n")["t"]
    caps = mx.net_caps(sub, {"A": "a", "B": "b", "C": "c"}, "C")
    assert caps["A"]["total_fF"] == pytest.approx(7.0)
    assert caps["B"]["total_fF"] == pytest.approx(11.0)
    assert caps["A"]["to_ground_fF"] == pytest.approx(4.0)
    assert caps["A"]["by_neighbour_fF"] == {"B": pytest.approx(3.0), "C": pytest.approx(4.0)}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("stem", NETLISTS)
def test_smoke_transient_typ(stem, cell, tmp_path):
    ok, lines = smoke.run(ext_path(stem, cell), DESC[cell], tmp_path / "smoke")
    assert ok, "\n".join(lines)
    assert len(lines) == 2 * len(smoke.cycles(DESC[cell])) * len(DESC[cell].outputs)
    deck = (tmp_path / "smoke" / "smoke.sp").read_text()
    assert "mos_tt" in deck and "set num_threads=1" in deck


def test_smoke_fails_without_the_inverter_nmos(tmp_path):
    """Damaged copy: the output inverter's NMOS removed, Y can no longer fall."""
    sub = read_subckt(ext_path("spice"), CELL)
    X = structure.run(ext_path("spice"), YAML, CELL).nets[structure.DYNAMIC_NODE]
    dev = next(d for d in sub.mos if d.kind == "n" and d.g == X)
    text = ext_path("spice").read_text()
    new = "\n".join(l for l in text.splitlines() if not l.startswith(dev.name + " ")) + "\n"
    assert new != text
    p = tmp_path / "broken.spice"
    p.write_text(new)
    ok, lines = smoke.run(p, C, tmp_path / "smoke")
    assert not ok
    assert any(l.startswith("FAIL") for l in lines) and any(l.startswith("PASS") for l in lines)


def test_smoke_missing_netlist_fails(tmp_path):
    with pytest.raises(smoke.SmokeError):
        smoke.run(tmp_path / "none.spice", C, tmp_path / "smoke")


def test_smoke_foreign_model_refused(tmp_path):
    p = tmp_path / "bad.spice"
    text = re.sub(r"^(X\S+ .*) sg13_lv_nmos ", r"\1 nokit_nmos ", ext_path("spice").read_text(),
                  count=1, flags=re.M)
    assert "nokit_nmos" in text
    p.write_text(text)
    with pytest.raises(NetlistError):
        smoke.run(p, C, tmp_path / "smoke")


def test_smoke_ngspice_error_fails(tmp_path, monkeypatch):
    """ngspice cannot find the models (a kit folder whose .spiceinit is empty): the run must
    fail, not pass quietly."""
    fake = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    fake.mkdir(parents=True)
    (fake / ".spiceinit").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(smoke.SmokeError):
        smoke.run(ext_path("spice"), C, tmp_path / "smoke")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", ["smoke.txt", "rc_smoke.txt"])
def test_build_smoke_reports(name, cell):
    text = need(BUILD / "extract" / f"{cell}.{name}").read_text().splitlines()
    assert text[-1] == "RESULT PASS"
    assert len(text) == 2 * len(smoke.cycles(DESC[cell])) * len(DESC[cell].outputs) + 1
    assert all(l.startswith("PASS ") for l in text[:-1])


def test_extraction_refuses_missing_gds(tmp_path):
    with pytest.raises(mx.ExtractError):
        mx.extract(C, tmp_path / "none.gds", tmp_path / "o.spice", tmp_path / "o.json",
                   tmp_path / "run")
    assert not (tmp_path / "o.spice").exists()


def test_extraction_refuses_wrong_top_cell(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(need(BUILD / "gds" / f"{CELL}.gds")))
    ly.cell(CELL).name = "nokit_cell"
    g = tmp_path / "renamed.gds"
    ly.write(str(g))
    with pytest.raises(mx.ExtractError):
        mx.extract(C, g, tmp_path / "o.spice", tmp_path / "o.json", tmp_path / "r")


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_end_to_end_in_tmp(cell, tmp_path):
    """The extraction run again into a tmp folder gives the same netlist as the build."""
    gds = need(BUILD / "gds" / f"{cell}.gds")
    mx.extract(DESC[cell], gds, tmp_path / "o.spice", tmp_path / "o.json", tmp_path / "run",
               tmp_path / "o.rc.spice")
    assert (tmp_path / "o.spice").read_text() == ext_path("spice", cell).read_text()
    assert json.loads((tmp_path / "o.json").read_text()) == \
        json.loads(ext_path("caps.json", cell).read_text())


# -- the strict netlist reader ---------------------------------------------------------------
def test_reader_joins_continuation_lines_and_reads_units():
    sub = parse(".subckt t a b\nX1 a b a b sg13_lv_nmos\n+ w=0.64u l=130n\nC1 a b 81.6f\n"
                "R1 a b 15.05\n.ends\n")["t"]
    assert sub.mos[0].w == pytest.approx(0.64e-6) and sub.mos[0].l == pytest.approx(130e-9)
    assert sub.caps[0].value == pytest.approx(81.6e-15) and sub.res[0].value == pytest.approx(15.05)


@pytest.mark.parametrize("bad", [
    ".subckt t a b\nX1 a b a b sg13_lv_nmos w=1u\n.ends\n",          # no l=
    ".subckt t a b\nX1 a b a sg13_lv_nmos w=1u l=1u\n.ends\n",        # three nets
    ".subckt t a b\nX1 a b a b sg13_hv_nmos w=1u l=1u\n.ends\n",      # other model
    ".subckt t a b\nL1 a b 1n\n.ends\n",                              # unknown element
    ".subckt t a b\nC1 a b 1q\n.ends\n",                              # bad number
    ".subckt t a b\nC1 a b 1f\n",                                     # no .ends
    ".subckt t a a\n.ends\n",                                         # port twice
    "X1 a b a b sg13_lv_nmos w=1u l=1u\n",                            # outside a subckt
])
def test_reader_refuses(bad):
    with pytest.raises(NetlistError):
        parse(bad)


def test_collapse_resistors():
    sub = parse(".subckt t a b\nR1 a a.t0 1\nR2 n.1 n.2 1\nX1 a.t0 n.2 b b sg13_lv_nmos w=1u "
                "l=1u\nC1 a a.t0 1f\nC2 n.1 b 2f\n.ends\n")["t"]
    c = collapse_resistors(sub)
    assert (c.mos[0].d, c.mos[0].g) == ("a", "n.1")
    assert [(x.a, x.b) for x in c.caps] == [("n.1", "b")]
    both = parse(".subckt t a b\nR1 a b 1\n.ends\n")["t"]
    with pytest.raises(NetlistError):
        collapse_resistors(both)


# -- the cell is read from its description -----------------------------------------------------
def test_smoke_cycles_come_from_the_description():
    cyc = smoke.cycles(C)
    # each clock-arc state (output high), and a false pattern with the most inputs high second
    arcs = C.clock_arc_states()
    assert [cyc[0], *cyc[2:]] == arcs
    assert all(C.evaluate(s, 1) == 1 and C.evaluate(s, 0) == 0 for s in arcs)
    low = cyc[1]
    assert C.evaluate(low, 1) == 0
    most = max(sum(C.pattern_bits(k).values()) for k in C.false_patterns())
    assert sum(low.values()) == most
    # for this cell: A1 A2 A3 high; A1 A2 B1 high (no path); B1 B2 high
    assert [C.pattern_name(C.pattern_index(s)) for s in cyc] == ["11100", "11010", "00011"]


def test_smoke_deck_names_no_pin(tmp_path):
    """The deck's nodes are its own (in<i>, ck, out), the subcircuit is called by the order of
    its .subckt line."""
    deck, samples = smoke.build_deck(ext_path("spice"), C)
    xline = next(l for l in deck.splitlines() if l.startswith("Xdut "))
    order = read_subckt(ext_path("spice"), CELL).ports
    want = {C.power: "vdd", C.ground: "0", C.output: "out", C.clock: "ck",
            **{p: f"in{i}" for i, p in enumerate(C.inputs)}}
    assert xline.split()[1:-1] == [want[p] for p in order]
    assert len(samples) == 2 * len(smoke.cycles(C))


def test_inner_net_named_otherwise_in_the_description_is_refused():
    """A description whose stack names its inner nets in the other order than the schematic:
    the extraction refuses (it names each inner net from the two devices around it)."""
    import dataclasses
    st = next(s for s in C.network if len(s.inner) >= 2)
    other = dataclasses.replace(st, inner=tuple(reversed(st.inner)))
    bad = dataclasses.replace(C, network=[other if s is st else s for s in C.network])
    with pytest.raises(mx.ExtractError) as e:
        mx.check_extracted(read_subckt(ext_path("spice"), CELL), read_subckt(CDL, CELL), bad,
                           "C-extracted")
    assert "the description names" in str(e.value)


def test_dynamic_net_named_otherwise_in_the_description_is_refused():
    import dataclasses
    x = C.dynamic + "_other"
    bad = dataclasses.replace(C, dynamic=x, rails=[dataclasses.replace(C.rails[0], dynamic=x)],
                              all_dynamic_nets=[x])
    with pytest.raises(mx.ExtractError) as e:
        mx.check_extracted(read_subckt(ext_path("spice"), CELL), read_subckt(CDL, CELL), bad,
                           "C-extracted")
    assert "dynamic and foot nets" in str(e.value)


def test_extraction_cli_refuses_an_unknown_cell(tmp_path, capsys):
    assert mx.main(["--cell", "nokit_cell", "--gds", str(tmp_path / "x.gds"), "--out",
                    str(tmp_path / "o.spice"), "--caps", str(tmp_path / "o.json")]) == 1
    assert "EXTRACTION FAILED" in capsys.readouterr().err
    assert not (tmp_path / "o.spice").exists()
