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
    then high and prints the output: `VEC <pattern> AT0|AT1 <value>` (the clock level); then
    every pattern that breaks the cell's input rules (c.illegal_patterns()), printed as
    `BAD <pattern> AT0|AT1 <value>`."""
    ins = c.inputs
    pats = [("VEC", k) for k in c.function_patterns()]
    pats += [("BAD", k) for k in c.illegal_patterns()]
    L = ["`timescale 1ns/1ps", "module tb;",
         f"  reg {', '.join(ins + [c.clock])};", f"  wire {c.output};",
         f"  {c.name} dut ({', '.join(f'.{p}({p})' for p in ins + [c.clock, c.output])});",
         "  initial begin"]
    for tag, k in pats:
        b = c.pattern_bits(k)
        L.append(f"    {{{', '.join(ins)}}} = {len(ins)}'b{''.join(str(b[p]) for p in ins)};")
        L.append(f"    {c.clock} = 0; #1;")
        L.append(f'    $display("{tag} {k} AT0 %b", {c.output});')
        L.append(f"    {c.clock} = 1; #1;")
        L.append(f'    $display("{tag} {k} AT1 %b", {c.output});')
    L += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def expected(c, workdir: Path, model: Path | None = None) -> dict[int, dict[str, int]]:
    """{pattern k: {"pre": output with the clock low, "eval": with the clock high}} from
    the cell's Verilog model (c.verilog unless `model` is given), for c.function_patterns().
    The model must also give X in evaluation and 0 in precharge on every pattern that breaks
    the input rules (at most one input of a group high); VerilogError when it does not."""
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
    out: dict[int, dict[str, int]] = {}
    bad: dict[int, dict[str, str]] = {}
    for line in sim.stdout.splitlines():
        m = re.fullmatch(r"(VEC|BAD) (\d+) AT([01]) ([01xzXZ])", line.strip())
        if not m:
            if line.strip() and not re.fullmatch(r"\S*tb\.v:\d+: \$finish called at \d+ \(\S+\)", line.strip()):
                raise VerilogError(f"unparsed vvp line: {line!r}")
            continue
        tag, k, clk, y = m.group(1), int(m.group(2)), m.group(3), m.group(4)
        if tag == "BAD":
            bad.setdefault(k, {})["eval" if clk == "1" else "pre"] = y.lower()
            continue
        if y not in "01":
            raise VerilogError(f"model gives {c.output}={y} for pattern {c.pattern_name(k)} "
                               f"{c.clock}={clk}")
        out.setdefault(k, {})["eval" if clk == "1" else "pre"] = int(y)
    pats = c.function_patterns()
    if sorted(out) != sorted(pats) or any(len(v) != 2 for v in out.values()):
        raise VerilogError(f"model run did not report all {len(pats)} patterns with both "
                           f"clock values")
    ill = c.illegal_patterns()
    if sorted(bad) != sorted(ill) or any(len(v) != 2 for v in bad.values()):
        raise VerilogError(f"model run did not report all {len(ill)} patterns that break the "
                           f"input rules with both clock values")
    for k in ill:
        if bad[k]["eval"] != "x" or bad[k]["pre"] != "0":
            raise VerilogError(f"model gives {c.output}={bad[k]['pre']} in precharge and "
                               f"{bad[k]['eval']} in evaluation for {c.pattern_name(k)}, which "
                               f"breaks the input rules (at most one of "
                               f"{c.at_most_one_high} high): it must give 0 and x")
    return out


def compare(c, sim: dict[int, dict[str, float]], exp: dict[int, dict[str, int]],
            vdd: float) -> list[str]:
    """Mismatches (empty when none).  A simulated level counts as 1 above 0.8 VDD, 0 below
    0.2 VDD; anything between is a mismatch.  A pattern missing from either side is one."""
    bad = []
    for k in c.function_patterns():
        if k not in sim or k not in exp:
            bad.append(f"{c.pattern_name(k)}: missing from the {'simulation' if k not in sim else 'model'}")
            continue
        for phase in ("pre", "eval"):
            v = sim[k][phase]
            lvl = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
            want = exp[k][phase]
            if phase == "pre" and want != 0:
                bad.append(f"{c.pattern_name(k)}: model gives {c.output}={want} during precharge")
            if lvl != want:
                bad.append(f"{c.pattern_name(k)} {phase}: V({c.output})={v:.3f} V, model {want}")
    return bad


__all__ = ["expected", "compare", "testbench", "VerilogError"]
