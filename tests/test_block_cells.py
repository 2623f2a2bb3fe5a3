"""Block coverage of the library and the input rules of its cells in the block.

a) Every cell of cells/list.txt (cells.describe.cell_names()) has at least one instance in the
   routed netlist, read from the flow's final netlist (6_final.v), not from the source. Planted:
   a copy of that netlist with the mux's instance statement removed (and, for every cell, a copy
   without the instances of that cell) fails the check, naming the missing cell.

a2) The launch and capture registers are the library's sequential cell: in the source each bit
   of d_r is the Q of an instance of a sequential cell (cells.describe.cell_names(kinds=
   SEQ_KINDS), idom_dff_1) whose D is the same bit of d and whose clock pin is clk, each bit of
   q_r likewise from y; no always block assigns d_r or q_r; the routed netlist holds the same
   register instances (spec ``register_instances``); the control registers cnt and sel_r stay
   kit flops (six kit flops in the routed netlist, none of the library's).

b) The input rules of the cells hold in the block, checked by an iverilog simulation of the
   block's source (block/src/idom_block.v) with each cell's functional Verilog model
   (cells/<cell>/<cell>.v, the sequential cell's too) and testbench stand-ins for the kit
   inverters (the clock inverter with 50 ps, so that the capture flops sample Y before the
   precharge in a zero-delay simulation; the data inverters of the dual-rail pairs without
   delay); fixed seed, a reset held for three cycles, released, asserted again after 40 cycles
   (within the input delay after a rising clk, as constraint.sdc constrains rst_n), released
   again; samples every 50 ps from just after the first rising clk. The launch flops have no
   reset: before their first rising clk their Q is x in the simulation (in silicon some value,
   the XOR's pairs still complementary through the inverters), so no sample is taken before it.
   * one-hot groups (``input_rules.at_most_one_high``, the mux's selects): at most one pin high
     at each domino instance while its clock pin is high, in every cycle, reset included; no
     select unknown; every select seen high with its data high while the instance evaluates,
     and Y then 1 (the mux passes each stack). Planted: a source whose select register resets
     to two selects high, and one whose decode sets two selects, fail.
   * dual-rail pairs (``input_rules.dual_rail``, the XOR's A/A_N and B/B_N): while the clock
     pin is high each pair is complementary (exactly one high) and none unknown; the outputs
     (Y, Y_N) are complementary in evaluation, equal to the cell's functions, and 0 in
     precharge; every complete pattern is seen evaluated. Planted: a source with A_N tied to
     the flop's Q instead of its inverse, and one with B_N the inverse of A's flop, fail.
   This is the source's logic (RTL), not the routed netlist's timing; the timing of the inputs
   (changes only during precharge, settled before evaluation) is the sign-off STA's domino
   checks (block/sta.py).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, CELLS, ROOT, need
from block import sta
from cells.describe import SEQ_KINDS, cell_names, load

RES = BUILD / "block" / "flow" / "results" / "ihp-sg13g2" / "idom_block" / "base"
SRC = ROOT / "block" / "src" / "idom_block.v"
MUX = "idom_mux4_1"
XOR = "idom_xor2_1"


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


# ------------------------------------------------------------------ a2) the registers

SEQS = cell_names(kinds=SEQ_KINDS)
CONN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def register_connections(src_text: str) -> dict[str, dict[str, str]]:
    """{instance: {pin: net}} of the instances of the sequential cells in a source."""
    regs = sta.register_instances(src_text)
    out = {}
    for inst, cell in regs.items():
        m = re.search(r"^\s*" + re.escape(cell) + r"\s+" + re.escape(inst) + r"\s*\((.*?)\);",
                      src_text, re.M | re.S)
        assert m, inst
        out[inst] = dict(CONN.findall(m.group(1)))
    return out


def register_problems(src_text: str) -> list[str]:
    """Bits of d_r / q_r that are not the Q of a sequential cell's instance with D from the
    same bit of d / y and its clock on clk, and always blocks that assign d_r or q_r."""
    bad = []
    conns = register_connections(src_text)
    by_q = {}
    for inst, pins in conns.items():
        d = load(sta.register_instances(src_text)[inst])
        by_q[pins.get(d.output)] = (inst, pins.get(d.inputs[0]), pins.get(d.clock))
    for reg, src, n in (("d_r", "d", 21), ("q_r", "y", 6)):
        for i in range(n):
            got = by_q.get(f"{reg}[{i}]")
            if got is None:
                bad.append(f"{reg}[{i}] is not the output of a register instance")
            elif got[1:] != (f"{src}[{i}]", "clk"):
                bad.append(f"{reg}[{i}] from {got[0]} with D={got[1]} clock={got[2]}")
        if re.search(r"\b" + reg + r"\s*<=", src_text):
            bad.append(f"an always block assigns {reg}")
    return bad


def test_launch_and_capture_registers_are_the_flop():
    src = SRC.read_text()
    assert SEQS, "the library has no sequential cell"
    regs = sta.register_instances(src)
    assert len(regs) == 27 and set(regs.values()) <= set(SEQS), regs
    assert sorted(regs) == sorted(sta.load_spec(ROOT / "block" / "spec.yaml")
                                  ["register_instances"])
    assert register_problems(src) == []


def test_routed_netlist_holds_the_registers_and_kit_control_flops():
    text = need(RES / "6_final.v").read_text()
    assert sta.register_instances(text) == sta.register_instances(SRC.read_text())
    # cnt (2 bits) and sel_r (4 bits): kit flops with reset, from synthesis
    kit_flops = re.findall(r"^\s*(sg13g2_\w*df\w*)\s+\S+\s*\(", text, re.M)
    assert len(kit_flops) == 6 and all("dfr" in f for f in kit_flops), kit_flops


@pytest.mark.parametrize("old,new", [
    ("idom_dff_1 u_dr3 (.D(d[3])", "idom_dff_1 u_dr3 (.D(d[4])"),     # wrong data bit
    ("idom_dff_1 u_qr2 (.D(y[2]), .CLK(clk)", "idom_dff_1 u_qr2 (.D(y[2]), .CLK(dclk)"),
])
def test_planted_register_wiring_fails(old, new):
    text = SRC.read_text()
    assert text.count(old) == 1, f"plant does not apply: {old}"
    assert register_problems(text.replace(old, new))


def test_planted_register_as_always_block_fails():
    text = SRC.read_text()
    old = "  idom_dff_1 u_qr5 (.D(y[5]), .CLK(clk), .Q(q_r[5]));\n"
    assert text.count(old) == 1
    bad = register_problems(text.replace(old, "  always @(posedge clk) q_r5 <= y[5];\n")
                            .replace("wire [5:0] q_r;", "wire [5:0] q_r; reg q_r5;"))
    assert "q_r[5] is not the output of a register instance" in bad, bad


# ------------------------------------------------------------------ b) input rules in the block

def _ruled(desc) -> bool:
    """A cell with an input rule that the block's logic must keep: one-hot groups (the mux's
    selects) or dual-rail pairs (the XOR's inputs)."""
    return bool(desc.at_most_one_high or desc.dual_rail)


RULED = {i: load(c) for i, c in sta.domino_instances(SRC.read_text()).items()
         if _ruled(load(c))}
CYCLES = 80          # clk cycles simulated (period 4 ns)
# testbench stand-ins of the kit cells that the source instantiates: the clock inverter with
# 50 ps (the capture flops sample Y before the precharge in a zero-delay simulation), the data
# inverters of the dual-rail pairs without delay (the pairs' timing is the sign-off STA's)
KIT_STANDINS = {
    "sg13g2_inv_2": "module sg13g2_inv_2 (input A, output Y);\n  assign #0.05 Y = ~A;\nendmodule",
    "sg13g2_inv_1": "module sg13g2_inv_1 (input A, output Y);\n  assign Y = ~A;\nendmodule",
}


def sampled_pins(c) -> list[str]:
    """The pins of a ruled instance that each sample prints, in this order."""
    return [c.clock] + c.inputs + c.outputs


def make_testbench(ruled: dict, src_text: str) -> str:
    """A testbench of idom_block: clock, a reset sequence, random data (fixed seed), and a
    sample every 50 ps printing each ruled instance's clock, data inputs and outputs."""
    from block.spec_check import design_ports
    ports = design_ports(src_text, "idom_block")
    nd = sum(1 for p in ports["input"] if p.startswith("d["))
    nq = sum(1 for p in ports["output"] if p.startswith("q["))
    assert 0 < nd <= 64 and nq > 0, (nd, nq)
    kit = sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", src_text, re.M)))
    missing = [k for k in kit if k not in KIT_STANDINS]
    assert not missing, f"no testbench stand-in for the kit cell(s) {missing}"
    lines = ["`timescale 1ns/1ps"] + [KIT_STANDINS[k] for k in kit] + [
        "module tb;",
        "  reg clk = 1'b1, rst_n = 1'b1;",
        f"  reg [{nd - 1}:0] d = {nd}'b0;",
        f"  wire [{nq - 1}:0] q;",
        "  integer seed = 7, k;",
        "  idom_block dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));",
        "  always #2 clk = ~clk;",
        "  always @(posedge clk) #0.3 d = {$random(seed), $random(seed)};",
        "  initial begin",
        "    #0.01 rst_n = 1'b0;",
        "    #12.5 rst_n = 1'b1;",
        "    #160 rst_n = 1'b0;",
        "    #8 rst_n = 1'b1;",
        "  end",
        "  initial begin",
        "    // the first sample just after the first rising clk (the launch flops have no reset)",
        "    // and after the stand-in clock inverter's 50 ps",
        "    @(posedge clk) #0.07;",
        f"    for (k = 0; k < {CYCLES * 80}; k = k + 1) begin",
    ]
    for inst, c in ruled.items():
        pins = sampled_pins(c)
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
    tb.write_text(make_testbench(RULED, src_text))
    models = sorted({str(c.verilog) for c in RULED.values()}
                    | {str(load(c).verilog) for c in set(sta.domino_instances(src_text).values())}
                    | {str(load(c).verilog) for c in set(sta.register_instances(src_text).values())})
    comp = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "tb.vvp"), str(tb),
                           str(src), *models], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    assert "warning" not in comp.stderr.lower(), comp.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True,
                         text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert "@@DONE" in run.stdout, run.stdout[-500:]
    return [ln for ln in run.stdout.splitlines() if ln.startswith("@@S ")]


def parse_sample(ln: str) -> tuple[str, int, dict[str, str]]:
    """(instance, time in ps, {pin: value}) of one sample line."""
    w = ln.split()
    inst, t, vals = w[1], int(w[2]), w[3:]
    pins = sampled_pins(RULED[inst])
    assert len(vals) == len(pins), ln
    return inst, t, dict(zip(pins, vals))


def rule_breaks(samples: list[str]) -> tuple[list[str], set[tuple[str, str]]]:
    """(problems, seen) of the simulation's samples.

    Problems: a one-hot select unknown (any sample) or two selects high while the clock pin is
    high; a dual-rail pair not complementary (exactly one of the two high) or unknown while the
    clock pin is high; an output unknown in evaluation, a dual-rail cell's outputs not
    complementary in evaluation, an output other than its function in evaluation; an output
    not 0 in precharge (clock pin low); an unknown clock pin.
    Seen: (instance, pin) of each one-hot pin seen passing (clock high, the pin high, the
    output 1, and the output 0 with the pin low), and (instance, pattern) of each complete
    dual-rail pattern seen evaluated with every output right."""
    bad, seen = [], set()
    for ln in samples:
        inst, t, v = parse_sample(ln)
        c = RULED[inst]
        at = f"{inst} t={t} ps"
        for g in c.at_most_one_high:
            if any(v[p] not in "01" for p in g):
                bad.append(f"{at}: a select of {g} is unknown ({ln})")
        if v[c.clock] not in "01":
            bad.append(f"{at}: {c.clock} unknown")
            continue
        if v[c.clock] == "0":
            for o in c.outputs:
                if v[o] != "0":
                    bad.append(f"{at}: {o}={v[o]} in precharge ({c.clock} low), not 0")
            continue
        # evaluation
        for g in c.at_most_one_high:
            if sum(v[p] == "1" for p in g) > 1:
                bad.append(f"{at}: {g} with more than one high while {c.clock} is high")
        for pair in c.dual_rail:
            if any(v[p] not in "01" for p in pair):
                bad.append(f"{at}: dual-rail pair {pair} unknown while {c.clock} is high "
                           f"({' '.join(v[p] for p in pair)})")
            elif sum(v[p] == "1" for p in pair) != 1:
                bad.append(f"{at}: dual-rail pair {pair} not complementary while {c.clock} is "
                           f"high ({' '.join(v[p] for p in pair)})")
        for o in c.outputs:
            if v[o] not in "01":
                bad.append(f"{at}: {o} unknown while {c.clock} is high")
        if c.dual_rail and all(v[o] in "01" for o in c.outputs) and \
                sum(v[o] == "1" for o in c.outputs) != 1:
            bad.append(f"{at}: outputs {c.outputs} not complementary in evaluation "
                       f"({' '.join(v[o] for o in c.outputs)})")
        if any(v[p] not in "01" for p in c.inputs):
            continue
        bits = {p: int(v[p]) for p in c.inputs}
        if not (c.legal(bits) and c.complete(bits)):
            continue
        want = c.evaluate_all(bits)
        got = {o: v[o] for o in c.outputs}
        if got != {o: str(x) for o, x in want.items()}:
            bad.append(f"{at}: outputs {got} at {c.pattern_name(c.pattern_index(bits))}, "
                       f"the function gives {want}")
            continue
        if c.dual_rail:
            seen.add((inst, c.pattern_name(c.pattern_index(bits))))
        if v[c.outputs[0]] == "1":
            rc = c.rail_cell(c.outputs[0])
            for g in c.at_most_one_high:
                for p in g:
                    # p high, Y high, and Y would be low with p low: p's stack passes
                    if bits[p] and rc.evaluate(bits) and not rc.evaluate({**bits, p: 0}):
                        seen.add((inst, p))
    return bad, seen


def test_block_has_a_ruled_instance():
    assert RULED, "no domino instance of a cell with an input rule in the block"
    assert any(c.name == MUX for c in RULED.values())
    assert any(c.name == XOR for c in RULED.values())


def test_block_has_every_dual_rail_cell():
    """Every dual-rail cell of the list has an instance in the source, so the simulation below
    sees each one's pairs and both of its outputs."""
    dual = [c for c in CELLS if load(c).dual_rail]
    assert XOR in dual
    assert sorted(dual) == sorted({c.name for c in RULED.values() if c.dual_rail})


@pytest.fixture(scope="module")
def samples(tmp_path_factory) -> list[str]:
    return simulate(SRC.read_text(), tmp_path_factory.mktemp("sim"))


def test_no_rule_broken_in_the_block(samples):
    assert len(samples) == CYCLES * 80 * len(RULED)
    bad, _ = rule_breaks(samples)
    assert bad == [], bad[:5]


def test_selects_one_hot_in_every_cycle(samples):
    bad, seen = rule_breaks(samples)
    assert bad == [], bad[:5]
    want = {(i, p) for i, c in RULED.items() for g in c.at_most_one_high for p in g}
    assert want, "no one-hot group in the block"
    assert want <= seen, f"never passed: {sorted(want - seen)}"
    # the block's select logic does more than the rule asks: exactly one select is high at
    # every sample (clock high or low, reset included; block/README.md)
    for ln in samples:
        inst, _, v = parse_sample(ln)
        for g in RULED[inst].at_most_one_high:
            assert sum(v[p] == "1" for p in g) == 1, ln


def test_dual_rail_pairs_complementary_in_every_evaluation(samples):
    """Each dual-rail pair complementary and known at every sample while the instance's clock
    is high, its outputs complementary then (and 0 in precharge, test above), and every
    complete pattern seen evaluated with both outputs right."""
    bad, seen = rule_breaks(samples)
    assert bad == [], bad[:5]
    want = {(i, c.pattern_name(k)) for i, c in RULED.items() if c.dual_rail
            for k in c.complete_patterns()}
    assert want, "no dual-rail instance in the block"
    assert want <= seen, f"never evaluated: {sorted(want - seen)}"
    # the block's pairs are static complements (a flop and a kit inverter of it): complementary
    # at every sample, precharge and reset included (block/README.md)
    n_eval = {o: 0 for i, c in RULED.items() if c.dual_rail for o in c.outputs}
    for ln in samples:
        inst, _, v = parse_sample(ln)
        c = RULED[inst]
        for pair in c.dual_rail:
            assert sorted(v[p] for p in pair) == ["0", "1"], ln
        if c.dual_rail and v[c.clock] == "1":
            for o in c.outputs:
                n_eval[o] += v[o] == "1"
    assert all(n > 0 for n in n_eval.values()), n_eval


@pytest.mark.parametrize("old, new", [
    ("if (!rst_n) sel_r <= 4'b0001;", "if (!rst_n) sel_r <= 4'b0011;"),   # reset: two high
    ("else        sel_r <= 4'b0001 << cnt;", "else        sel_r <= 4'b1001 << cnt;"),
])
def test_planted_select_logic_fails(old, new, tmp_path):
    text = SRC.read_text()
    assert text.count(old) == 1, f"plant does not apply: {old}"
    bad, _ = rule_breaks(simulate(text.replace(old, new), tmp_path))
    assert any("more than one high" in b for b in bad), bad[:5]


@pytest.mark.parametrize("old, new", [
    (".A_N(xa_n)", ".A_N(d_r[19])"),     # A_N tied to the flop's Q, not its inverse
    (".B_N(xb_n)", ".B_N(xa_n)"),        # B_N the inverse of the other pair's flop
])
def test_planted_dual_rail_input_fails(old, new, tmp_path):
    text = SRC.read_text()
    assert text.count(old) == 1, f"plant does not apply: {old}"
    bad, _ = rule_breaks(simulate(text.replace(old, new), tmp_path))
    assert any("not complementary while" in b for b in bad), bad[:5]
