"""Expected output of each function pattern of a cell from its functional Verilog model
(Icarus), with the testbench written from the cell's description."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path


class VerilogError(RuntimeError):
    pass


def testbench(c) -> str:
    """A testbench that applies every function pattern of the cell with the clock low and
    then high and prints each output: `VEC <pattern> AT0|AT1 <output> <value>` (the clock
    level); then every pattern for which the model must give x (c.model_x_patterns(): those
    that break the input rules and, for dual-rail inputs, the incomplete ones), printed as
    `BAD <pattern> AT0|AT1 <output> <value>`."""
    ins, outs = c.inputs, c.outputs
    pats = [("VEC", k) for k in c.function_patterns()]
    pats += [("BAD", k) for k in c.model_x_patterns()]
    L = ["`timescale 1ns/1ps", "module tb;",
         f"  reg {', '.join(ins + [c.clock])};", f"  wire {', '.join(outs)};",
         f"  {c.name} dut ({', '.join(f'.{p}({p})' for p in ins + [c.clock] + outs)});",
         "  initial begin"]
    for tag, k in pats:
        b = c.pattern_bits(k)
        L.append(f"    {{{', '.join(ins)}}} = {len(ins)}'b{''.join(str(b[p]) for p in ins)};")
        for clk in (0, 1):
            L.append(f"    {c.clock} = {clk}; #1;")
            L += [f'    $display("{tag} {k} AT{clk} {o} %b", {o});' for o in outs]
    L += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def expected(c, workdir: Path, model: Path | None = None) -> dict[int, dict[str, dict[str, int]]]:
    """{pattern k: {output: {"pre": its value with the clock low, "eval": with the clock
    high}}} from the cell's Verilog model (c.verilog unless `model` is given), for
    c.function_patterns().  The model must also give x on every output in evaluation and 0
    in precharge on every pattern of c.model_x_patterns() (a pattern that breaks the input
    rules, or, for dual-rail inputs, one whose pairs are not all complementary);
    VerilogError when it does not."""
    model = Path(model) if model else c.verilog
    if not model.is_file():
        raise VerilogError(f"Verilog model missing: {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogError(f"{tool} not found")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(testbench(c))
    comp = subprocess.run(["iverilog", "-g2005", "-o", str(workdir / "tb.vvp"), str(workdir / "tb.v"),
                           str(model)], capture_output=True, text=True)
    if comp.returncode != 0 or comp.stderr.strip():
        raise VerilogError(f"iverilog failed: {comp.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", str(workdir / "tb.vvp")], capture_output=True, text=True)
    if sim.returncode != 0:
        raise VerilogError(f"vvp failed: {sim.stderr.strip()}")
    outs = c.outputs
    out: dict[int, dict[str, dict[str, int]]] = {}
    bad: dict[int, dict[str, dict[str, str]]] = {}
    for line in sim.stdout.splitlines():
        m = re.fullmatch(r"(VEC|BAD) (\d+) AT([01]) (\S+) ([01xzXZ])", line.strip())
        if not m:
            if line.strip() and not re.fullmatch(r"\S*tb\.v:\d+: \$finish called at \d+ \(\S+\)", line.strip()):
                raise VerilogError(f"unparsed vvp line: {line!r}")
            continue
        tag, k, clk, o, y = m.group(1), int(m.group(2)), m.group(3), m.group(4), m.group(5)
        if o not in outs:
            raise VerilogError(f"unparsed vvp line (no output {o}): {line!r}")
        phase = "eval" if clk == "1" else "pre"
        if tag == "BAD":
            bad.setdefault(k, {}).setdefault(o, {})[phase] = y.lower()
            continue
        if y not in "01":
            raise VerilogError(f"model gives {o}={y} for pattern {c.pattern_name(k)} "
                               f"{c.clock}={clk}")
        out.setdefault(k, {}).setdefault(o, {})[phase] = int(y)

    def whole(d):
        return all(sorted(v) == sorted(outs) and all(len(x) == 2 for x in v.values())
                   for v in d.values())
    pats = c.function_patterns()
    if sorted(out) != sorted(pats) or not whole(out):
        raise VerilogError(f"model run did not report all {len(pats)} patterns with every "
                           f"output at both clock values")
    xs = c.model_x_patterns()
    if sorted(bad) != sorted(xs) or not whole(bad):
        raise VerilogError(f"model run did not report all {len(xs)} patterns that break the "
                           f"input rules (or leave a dual-rail pair incomplete) with every "
                           f"output at both clock values")
    for k in xs:
        for o in outs:
            if bad[k][o]["eval"] != "x" or bad[k][o]["pre"] != "0":
                why = ("breaks the input rules (at most one of "
                       f"{c.at_most_one_high + c.dual_rail} high)" if not c.legal(k) else
                       f"leaves a dual-rail pair of {c.dual_rail} incomplete")
                raise VerilogError(f"model gives {o}={bad[k][o]['pre']} in precharge and "
                                   f"{bad[k][o]['eval']} in evaluation for {c.pattern_name(k)}, "
                                   f"which {why}: it must give 0 and x")
    return out


def compare(c, sim: dict[int, dict], exp: dict[int, dict], vdd: float) -> list[str]:
    """Mismatches (empty when none), every output of every function pattern.  sim: {pattern:
    {output: {"pre": V, "eval": V}}}; exp: the same with 0/1 (expected()).  A simulated
    level counts as 1 above 0.8 VDD, 0 below 0.2 VDD; anything between is a mismatch.  A
    pattern or an output missing from either side is one."""
    bad = []
    for k in c.function_patterns():
        if k not in sim or k not in exp:
            bad.append(f"{c.pattern_name(k)}: missing from the {'simulation' if k not in sim else 'model'}")
            continue
        for phase in ("pre", "eval"):
            for o in c.outputs:
                if o not in sim[k] or o not in exp[k]:
                    bad.append(f"{c.pattern_name(k)} {phase}: {o} missing from the "
                               f"{'simulation' if o not in sim[k] else 'model'}")
                    continue
                v = sim[k][o][phase]
                lvl = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
                want = exp[k][o][phase]
                if phase == "pre" and want != 0:
                    bad.append(f"{c.pattern_name(k)}: model gives {o}={want} during precharge")
                if lvl != want:
                    bad.append(f"{c.pattern_name(k)} {phase}: V({o})={v:.3f} V, model {want}")
    return bad


__all__ = ["expected", "compare", "testbench", "VerilogError"]
