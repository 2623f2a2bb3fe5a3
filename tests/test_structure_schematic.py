"""Domino-structure check (extract/structure.py) on the schematic, on planted single faults of
it, and on the extracted netlist of the build (every cell of cells/list.txt; the planted faults
are made in CELL's schematic).

Every planted case changes one thing in a copy of the schematic text and names the one term
that must fail; the other terms must still pass, so a case proves that its term is judged on
its own.
"""
from __future__ import annotations

import random
import re
from pathlib import Path

import pytest

from cells.describe import compile_function, load
from conftest import BUILD, CELL, CELLS, ROOT, need
from extract import structure

CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
YAML = ROOT / "cells" / CELL / "cell.yaml"


def check_text(text: str, tmp_path: Path, name: str = "mut.cdl") -> structure.Result:
    p = tmp_path / name
    p.write_text(text)
    return structure.run(p, YAML, CELL)


def sub_line(text: str, pattern: str, repl: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, f"pattern {pattern!r} not found in the schematic"
    return new


def failing(r: structure.Result) -> set[str]:
    return {v.term for v in r.verdicts if not v.ok}


def test_schematic_passes_every_term():
    r = structure.run(CDL, YAML, CELL)
    assert [v.term for v in r.verdicts] == list(structure.TERMS)
    assert r.ok, r.text()
    assert r.nets[structure.DYNAMIC_NODE] == "DYN" and r.nets[structure.FOOT_NODE] == "FOOT"
    c = load(CELL)
    assert (r.nets[structure.DYNAMIC_NODE], r.nets[structure.FOOT_NODE]) == (c.dynamic, c.foot_net)
    assert sorted(map(tuple, r.pulldown_paths)) == sorted(s.inputs for s in c.network)
    assert sorted(map(tuple, r.pulldown_paths)) == [("A1", "A2", "A3"), ("B1", "B2")]


def test_cli_prints_one_verdict_line_per_term_and_exit_status(capsys, tmp_path):
    assert structure.main([str(CDL), "--cell", str(YAML), "--subckt", CELL]) == 0
    out = capsys.readouterr().out.splitlines()
    for t in structure.TERMS:
        assert sum(1 for l in out if l.startswith(f"PASS {t}:")) == 1, t
    assert out[-1] == "RESULT PASS"
    bad = tmp_path / "bad.cdl"
    bad.write_text(sub_line(CDL.read_text(), r"^MPkeep DYN Y ", "MPkeep DYN CLK "))
    assert structure.main([str(bad), "--cell", str(YAML), "--subckt", CELL]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "FAIL keeper:" in "\n".join(out) and out[-1] == "RESULT FAIL"


# (id, change of the schematic text, the one term that must fail)
def _mut_cases():
    return [
        ("keeper_gate_clk", [(r"^MPkeep DYN Y ", "MPkeep DYN CLK ")], {"keeper"}),
        ("keeper_to_vss", [(r"^MPkeep DYN Y VDD VDD", "MPkeep DYN Y VSS VDD")], {"keeper", "devices"}),
        ("precharge_removed", [(r"^MPpre .*\n", "")], {"precharge", "evaluation", "keeper",
                                                          "inverter", "devices"}),
        ("precharge_gate_a1", [(r"^MPpre DYN CLK ", "MPpre DYN A1 ")], {"precharge", "evaluation",
                                                                     "keeper", "inverter",
                                                                     "devices"}),
        ("foot_gate_vdd", [(r"^MNfoot FOOT CLK ", "MNfoot FOOT VDD ")], {"foot", "evaluation",
                                                                    "devices"}),
        ("foot_removed_tree_to_vss", [(r"^MNfoot .*\n", ""), (r"^MNa3 n2 A3 FOOT ", "MNa3 n2 A3 VSS "),
                                      (r"^MNb2 n3 B2 FOOT ", "MNb2 n3 B2 VSS ")],
         {"foot", "evaluation", "devices"}),
        ("eval_gate_b2_to_a2", [(r"^MNb2 n3 B2 ", "MNb2 n3 A2 ")], {"evaluation"}),
        ("eval_gate_clk", [(r"^MNa2 n1 A2 ", "MNa2 n1 CLK ")], {"evaluation"}),
        ("eval_inner_node_to_y", [(r"^MNa2 n1 A2 n2", "MNa2 n1 A2 Y")],
         {"evaluation", "inverter", "devices"}),
        ("inverter_nmos_gate_vss", [(r"^MNout Y DYN ", "MNout Y VSS ")], {"inverter", "devices"}),
        ("inverter_pmos_removed", [(r"^MPout .*\n", "")], {"inverter"}),
        ("x_drives_extra_gate", [(r"^\.ENDS", "MNx VSS DYN VSS VSS sg13_lv_nmos m=1 w=640.00n "
                                             "l=130.00n ng=1\n.ENDS")], {"inverter", "devices"}),
        ("extra_decap_device", [(r"^\.ENDS", "MNd VSS VDD VSS VSS sg13_lv_nmos m=1 w=640.00n "
                                            "l=130.00n ng=1\n.ENDS")], {"devices"}),
        ("nmos_bulk_on_f", [(r"^MNa1 DYN A1 n1 VSS", "MNa1 DYN A1 n1 FOOT")], {"bulk"}),
        ("pmos_bulk_on_vss", [(r"^MPout Y DYN VDD VDD", "MPout Y DYN VDD VSS")], {"bulk"}),
        ("port_renamed", [(r"^\.SUBCKT idom_ao32_1 A1 A2 A3 B1 B2 CLK Y VDD VSS",
                           ".SUBCKT idom_ao32_1 A1 A2 A3 B1 B2 CLK Y VDD VSS2")], {"ports"}),
    ]


@pytest.mark.parametrize("case", _mut_cases(), ids=[c[0] for c in _mut_cases()])
def test_planted_fault_fails_its_terms_only(case, tmp_path):
    name, edits, want = case
    text = CDL.read_text()
    for pat, repl in edits:
        text = sub_line(text, pat, repl)
    r = check_text(text, tmp_path)
    assert not r.ok
    assert failing(r) == want, r.text()


def test_function_mismatch_on_a_single_input_pattern(tmp_path):
    """A stack A1-A2-A3 that ends in B1 || B2 before FOOT: the pull-down is
    A1&A2&A3&(B1|B2) | B1&B2, wrong on exactly one of the 32 patterns (A1A2A3B1B2 = 11100)."""
    text = CDL.read_text()
    text = sub_line(text, r"^MNa3 n2 A3 FOOT ", "MNa3 n2 A3 n4 ")
    text = sub_line(text, r"^\.ENDS", "MNe1 n4 B1 FOOT VSS sg13_lv_nmos m=1 w=640.00n l=130.00n "
                    "ng=1\nMNe2 n4 B2 FOOT VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1\n.ENDS")
    r = check_text(text, tmp_path)
    assert failing(r) == {"evaluation"}, r.text()
    msg = r.verdict("evaluation").message
    assert "on 1 of 32 patterns" in msg and "11100" in msg, msg


def test_function_extra_path_single_pattern(tmp_path):
    """An extra series path A1-B1-... that adds one minterm: DYN to FOOT through A1, A2, B1, ~ only
    the pattern 11010 (A1 A2 B1 high, A3 B2 low) is new."""
    text = CDL.read_text()
    text = sub_line(text, r"^\.ENDS",
                    "MNe1 DYN A1 m1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1\n"
                    "MNe2 m1 A2 m2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1\n"
                    "MNe3 m2 B1 FOOT VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1\n.ENDS")
    r = check_text(text, tmp_path)
    assert failing(r) == {"evaluation"}, r.text()
    msg = r.verdict("evaluation").message
    # new minterms: A1 A2 B1 = 1 with (A3 B2) != (1, x) and B2 = 0: 11010; 11011 has B1B2
    assert "on 1 of 32 patterns" in msg and "11010" in msg, msg


def test_names_are_not_used(tmp_path):
    """Internal nets and devices renamed at random (fixed seed), lines shuffled: still PASS,
    and the dynamic and foot nodes found by topology."""
    rng = random.Random(1234)
    text = CDL.read_text()
    ren = {n: f"net{rng.randrange(10**6)}_{i}" for i, n in enumerate(["DYN", "FOOT", "n1", "n2", "n3"])}
    lines = text.splitlines()
    dev, head, tail = [], [], []
    for l in lines:
        if l.startswith("M"):
            toks = l.split()
            toks[0] = f"X{rng.randrange(10**6)}"
            toks[1:5] = [ren.get(t, t) for t in toks[1:5]]
            dev.append(" ".join(toks))
        elif l.startswith(".ENDS"):
            tail.append(l)
        elif not dev:
            head.append(l)
    rng.shuffle(dev)
    r = check_text("\n".join(head + dev + tail) + "\n", tmp_path)
    assert r.ok, r.text()
    assert r.nets[structure.DYNAMIC_NODE] == ren["DYN"] and r.nets[structure.FOOT_NODE] == ren["FOOT"]


def test_ambiguous_dynamic_node_fails(tmp_path):
    text = sub_line(CDL.read_text(), r"^\.ENDS",
                    "MPx W CLK VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1\n.ENDS")
    r = check_text(text, tmp_path)
    assert not r.verdict("precharge").ok
    assert "several" in r.verdict("precharge").message


def test_unparsed_line_fails_every_term(tmp_path):
    text = sub_line(CDL.read_text(), r"^MNa2 ", "Q1 n1 A2 n2 qmodel\nMNa2 ")
    r = check_text(text, tmp_path)
    assert not r.ok and failing(r) == set(structure.TERMS)
    assert "not understood" in r.verdict("parse").message


def test_foreign_device_model_fails(tmp_path):
    text = sub_line(CDL.read_text(), r"^MNa2 (.*) sg13_lv_nmos", r"MNa2 \1 sg13_hv_nmos")
    r = check_text(text, tmp_path)
    assert failing(r) == set(structure.TERMS)


def test_missing_netlist_fails(tmp_path):
    r = structure.run(tmp_path / "absent.cdl", YAML, CELL)
    assert not r.ok and failing(r) == set(structure.TERMS)


def test_truncated_netlist_fails(tmp_path):
    text = CDL.read_text()
    r = check_text(text[: text.index(".ENDS")], tmp_path)
    assert failing(r) == set(structure.TERMS)


def test_garbled_function_fails(tmp_path):
    """A description whose function does not compile: the description is refused (every term
    fails, the reason on 'parse')."""
    y = tmp_path / CELL / "cell.yaml"
    y.parent.mkdir()
    y.write_text(YAML.read_text().replace('function: "CLK & ((A1 & A2 & A3) | (B1 & B2))"',
                                          'function: "CLK & ((A1 & A2 & A3) | (B1 + B2))"'))
    assert "B1 + B2" in y.read_text()
    r = structure.run(CDL, y, CELL)
    assert not r.verdict("evaluation").ok
    assert failing(r) == set(structure.TERMS)
    assert "function" in r.verdict("parse").message


def test_description_given_three_ways_is_the_same():
    """By its Cell, its name, or its cell.yaml: the same verdicts."""
    texts = {structure.run(CDL, x, CELL).text() for x in (load(CELL), CELL, YAML, str(YAML))}
    assert len(texts) == 1
    with pytest.raises(structure.DescriptionError):
        structure.load_spec(YAML.with_name("other.yaml"))


def test_function_compiler_is_the_loaders():
    assert structure.compile_function is compile_function


def test_function_differing_from_network_in_one_pattern_fails_evaluation():
    """The description's function changed in one pattern (a Cell built in memory, past the
    loader's own check): the schematic's pull-down no longer matches on exactly that one."""
    import dataclasses
    c = load(CELL)
    k = c.false_patterns()[-1]
    term = " & ".join(p if b else f"!{p}" for p, b in c.pattern_bits(k).items())
    bad = dataclasses.replace(c, function=f"({c.function}) | ({c.clock} & {term})")
    r = structure.run(CDL, bad, CELL)
    assert failing(r) == {"evaluation"}, r.text()
    msg = r.verdict("evaluation").message
    assert f"on 1 of {c.n_patterns} patterns" in msg and c.pattern_name(k) in msg, msg


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("stem", ["spice", "rc.spice"])
def test_extracted_netlist_passes(stem, cell):
    c = load(cell)
    net = need(BUILD / "extract" / f"{cell}.{stem}")
    r = structure.run(net, c.yaml_path, cell)
    assert r.ok, r.text()
    sch = structure.run(c.schematic, c.yaml_path, cell)
    assert sorted(map(sorted, r.pulldown_paths)) == sorted(map(sorted, sch.pulldown_paths))
    assert sorted(map(tuple, sch.pulldown_paths)) == sorted(s.inputs for s in c.network)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", ["structure.txt", "sch_structure.txt"])
def test_build_structure_reports(name, cell):
    text = need(BUILD / "extract" / f"{cell}.{name}").read_text().splitlines()
    assert text[-1] == "RESULT PASS"
    assert [l.split()[1].rstrip(":") for l in text[:-1]] == list(structure.TERMS)
    assert all(l.startswith("PASS ") for l in text[:-1])


def test_a_missing_or_reordered_term_fails():
    r = structure.run(CDL, YAML, CELL)
    assert r.ok
    for i in range(len(r.verdicts)):
        cut = structure.Result(verdicts=r.verdicts[:i] + r.verdicts[i + 1:])
        assert not cut.ok, structure.TERMS[i]
    swapped = structure.Result(verdicts=[r.verdicts[1], r.verdicts[0], *r.verdicts[2:]])
    assert not swapped.ok
