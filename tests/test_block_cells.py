"""Block coverage of the library and the input rules of its cells in the block.

a) Every cell of cells/list.txt (cells.describe.cell_names()) has at least one instance in the
   routed netlist, read from the flow's final netlist (6_final.v), not from the source. Planted:
   a copy of that netlist with the mux's instance statement removed (and, for every cell, a copy
   without the instances of that cell) fails the check, naming the missing cell.

b) The input rules of the cells hold in the block: every group of a description's
   ``input_rules.at_most_one_high`` (the mux's one-hot selects) has at most one pin high at
   each domino instance while its clock pin is high, in every cycle, reset included; and no
   select is unknown. Checked by an iverilog simulation of the block's source
   (block/src/idom_block.v) with each cell's functional Verilog model (cells/<cell>/<cell>.v) and
   a testbench stand-in for the kit clock inverter (a 50 ps inverter, so that the capture flops
   sample Y before the precharge in a zero-delay simulation); fixed seed, a reset held for three
   cycles, released, asserted again after 40 cycles (within the input delay after a rising clk,
   as constraint.sdc constrains rst_n), released again; samples every 50 ps. Every select must
   be seen high with its data high while the instance evaluates, and Y must then be 1 (the mux
   passes each stack). Planted: a source whose select register resets to two selects high, and
   one whose decode sets two selects, fail.
   This is the source's logic (RTL), not the routed netlist's timing; the timing of the selects
   (changes only during precharge) is the sign-off STA's domino checks (block/sta.py).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, CELLS, ROOT, need
from block import sta
from cells.describe import load

RES = BUILD / "block" / "flow" / "results" / "ihp-sg13g2" / "idom_block" / "base"
SRC = ROOT / "block" / "src" / "idom_block.v"
MUX = "idom_mux4_1"


def cells_missing(netlist_text: str) -> list[str]:
    """The cells of cells/list.txt without an instance in a flat Verilog netlist."""
    used = set(sta.domino_instances(netlist_text).values())
    return [c for c in CELLS if c not in used]


def without_cell(netlist_text: str, cell: str) -> tuple[str, int]:
    """The netlist with every instance statement of ``cell`` (``<cell> <inst> ( ... );``)
    removed, and how many were removed."""
    pat = re.compile(r"^\s*" + re.escape(cell) + r"\s+\S+\s*\(.*?\);[ \t]*\n", re.M | re.S)
    return pat.subn("", netlist_text)


# ------------------------------------------------------------------ a) every cell is used

def test_every_cell_has_an_instance_in_the_routed_netlist():
    text = need(RES / "6_final.v").read_text()
    assert cells_missing(text) == []
    used = sta.domino_instances(text)
    for c in CELLS:
        assert sum(1 for v in used.values() if v == c) >= 1, c


def test_the_mux_is_a_listed_cell():
    assert MUX in CELLS


def test_netlist_without_the_mux_instance_fails(tmp_path):
    text = need(RES / "6_final.v").read_text()
    cut, n = without_cell(text, MUX)
    assert n >= 1, f"no {MUX} instance statement to remove"
    planted = tmp_path / "6_final.v"
    planted.write_text(cut)
    assert cells_missing(planted.read_text()) == [MUX]
    # the rest of the netlist is untouched: the other domino instances are all still there
    assert {i: c for i, c in sta.domino_instances(cut).items()} == \
        {i: c for i, c in sta.domino_instances(text).items() if c != MUX}


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_without_a_cell_fails(cell, tmp_path):
    cut, n = without_cell(need(RES / "6_final.v").read_text(), cell)
    assert n >= 1
    planted = tmp_path / "6_final.v"
    planted.write_text(cut)
    assert cells_missing(planted.read_text()) == [cell]


# ------------------------------------------------------------------ b) input rules in the block

RULED = {i: load(c) for i, c in sta.domino_instances(SRC.read_text()).items()
         if load(c).at_most_one_high}
CYCLES = 80          # clk cycles simulated (period 4 ns)


def make_testbench(ruled: dict) -> str:
    """A testbench of idom_block: clock, a reset sequence, random data (fixed seed), and a
    sample every 50 ps printing each ruled instance's clock, rule groups, data and Y."""
    lines = [
        "`timescale 1ns/1ps",
        "module sg13g2_inv_2 (input A, output Y);",
        "  assign #0.05 Y = ~A;",
        "endmodule",
        "module tb;",
        "  reg clk = 1'b1, rst_n = 1'b1;",
        "  reg [18:0] d = 19'b0;",
        "  wire [3:0] q;",
        "  integer seed = 7, k;",
        "  idom_block dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));",
        "  always #2 clk = ~clk;",
        "  always @(posedge clk) #0.3 d = $random(seed);",
        "  initial begin",
        "    #0.01 rst_n = 1'b0;",
        "    #12.5 rst_n = 1'b1;",
        "    #160 rst_n = 1'b0;",
        "    #8 rst_n = 1'b1;",
        "  end",
        "  initial begin",
        "    #0.02;",
        f"    for (k = 0; k < {CYCLES * 80}; k = k + 1) begin",
    ]
    for inst, c in ruled.items():
        pins = [c.clock] + [p for g in c.at_most_one_high for p in g] + c.inputs + [c.output]
        fmt = " ".join(["%b"] * len(pins))
        args = ", ".join(f"dut.{inst}.{p}" for p in pins)
        lines.append(f'      $display("@@S {inst} %0d {fmt}", $rtoi($realtime * 1000), {args});')
    lines += ["      #0.05;", "    end", '    $display("@@DONE");', "    $finish;", "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(src_text: str, tmp_path: Path) -> list[str]:
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} not on PATH")
    src = tmp_path / "idom_block.v"
    src.write_text(src_text)
    tb = tmp_path / "tb.v"
    tb.write_text(make_testbench(RULED))
    models = sorted({str(c.verilog) for c in RULED.values()}
                    | {str(load(c).verilog) for c in set(sta.domino_instances(src_text).values())})
    comp = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "tb.vvp"), str(tb),
                           str(src), *models], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True,
                         text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert "@@DONE" in run.stdout, run.stdout[-500:]
    return [ln for ln in run.stdout.splitlines() if ln.startswith("@@S ")]


def rule_breaks(samples: list[str]) -> tuple[list[str], set[tuple[str, str]]]:
    """(problems, {(instance, pin) of each ruled pin seen passing: CLK high, the pin high, Y 1,
    and the function 0 with the pin low}) of the simulation's samples."""
    bad, seen = [], set()
    for ln in samples:
        w = ln.split()
        inst, t, vals = w[1], int(w[2]), w[3:]
        c = RULED[inst]
        groups = [p for g in c.at_most_one_high for p in g]
        pins = [c.clock] + groups + c.inputs + [c.output]
        v = dict(zip(pins[:1 + len(groups)], vals[:1 + len(groups)]))
        full = dict(zip(pins[1 + len(groups):], vals[1 + len(groups):]))
        if any(v[p] not in "01" for p in groups):
            bad.append(f"{inst} t={t} ps: a select is unknown ({ln})")
            continue
        if v[c.clock] == "1":
            for g in c.at_most_one_high:
                if sum(v[p] == "1" for p in g) > 1:
                    bad.append(f"{inst} t={t} ps: {g} with more than one high while "
                               f"{c.clock} is high")
            if full[c.output] not in "01":
                bad.append(f"{inst} t={t} ps: {c.output} unknown while {c.clock} is high")
            bits = {p: int(full[p]) for p in c.inputs if full[p] in "01"}
            if len(bits) == len(c.inputs) and full[c.output] == "1":
                for g in c.at_most_one_high:
                    for p in g:
                        # p high, Y high, and Y would be low with p low: p's stack passes
                        if bits[p] and c.evaluate(bits) and not c.evaluate({**bits, p: 0}):
                            seen.add((inst, p))
    return bad, seen


def test_block_has_a_ruled_instance():
    assert RULED, "no domino instance of a cell with an input rule in the block"
    assert any(c.name == MUX for c in RULED.values())


def test_selects_one_hot_in_every_cycle(tmp_path):
    samples = simulate(SRC.read_text(), tmp_path)
    assert len(samples) == CYCLES * 80 * len(RULED)
    bad, seen = rule_breaks(samples)
    assert bad == [], bad[:5]
    want = {(i, p) for i, c in RULED.items() for g in c.at_most_one_high for p in g}
    assert seen == want, f"never passed: {sorted(want - seen)}"
    # the block's select logic does more than the rule asks: exactly one select is high at
    # every sample (clock high or low, reset included; block/README.md)
    for ln in samples:
        w = ln.split()
        c = RULED[w[1]]
        k = 1
        for g in c.at_most_one_high:
            assert sum(v == "1" for v in w[3 + k:3 + k + len(g)]) == 1, ln
            k += len(g)


@pytest.mark.parametrize("old, new", [
    ("if (!rst_n) sel_r <= 4'b0001;", "if (!rst_n) sel_r <= 4'b0011;"),   # reset: two high
    ("else        sel_r <= 4'b0001 << cnt;", "else        sel_r <= 4'b1001 << cnt;"),
])
def test_planted_select_logic_fails(old, new, tmp_path):
    text = SRC.read_text()
    assert text.count(old) == 1, f"plant does not apply: {old}"
    bad, _ = rule_breaks(simulate(text.replace(old, new), tmp_path))
    assert bad, f"planted {new} not caught"
