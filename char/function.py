"""Expected values of the 32 input patterns from the functional Verilog model (Icarus)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from char.benches import INPUTS, pattern_name


class VerilogError(RuntimeError):
    pass


TB = """`timescale 1ns/1ps
module tb;
  reg A1, A2, A3, B1, B2, CLK;
  wire Y;
  integer k;
  idom_ao32_1 dut (.A1(A1), .A2(A2), .A3(A3), .B1(B1), .B2(B2), .CLK(CLK), .Y(Y));
  initial begin
    for (k = 0; k < 32; k = k + 1) begin
      {A1, A2, A3, B1, B2} = k[4:0];
      CLK = 0; #1;
      $display("VEC %0d CLK0 %b", k, Y);
      CLK = 1; #1;
      $display("VEC %0d CLK1 %b", k, Y);
    end
    $finish;
  end
endmodule
"""


def expected(model: Path, workdir: Path) -> dict[int, dict[str, int]]:
    """{pattern k: {"pre": Y with CLK=0, "eval": Y with CLK=1}} from the Verilog model.
    Pattern k: A1 is bit 4 ... B2 bit 0 (as benches.pattern_bits)."""
    if not Path(model).is_file():
        raise VerilogError(f"Verilog model missing: {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogError(f"{tool} not found")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(TB)
    comp = subprocess.run(["iverilog", "-g2005", "-o", str(workdir / "tb.vvp"), str(workdir / "tb.v"),
                           str(model)], capture_output=True, text=True)
    if comp.returncode != 0 or comp.stderr.strip():
        raise VerilogError(f"iverilog failed: {comp.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", str(workdir / "tb.vvp")], capture_output=True, text=True)
    if sim.returncode != 0:
        raise VerilogError(f"vvp failed: {sim.stderr.strip()}")
    out: dict[int, dict[str, int]] = {}
    for line in sim.stdout.splitlines():
        m = re.fullmatch(r"VEC (\d+) CLK([01]) ([01xzXZ])", line.strip())
        if not m:
            if line.strip() and not re.fullmatch(r"\S*tb\.v:\d+: \$finish called at \d+ \(\S+\)", line.strip()):
                raise VerilogError(f"unparsed vvp line: {line!r}")
            continue
        k, clk, y = int(m.group(1)), m.group(2), m.group(3)
        if y not in "01":
            raise VerilogError(f"model gives Y={y} for pattern {pattern_name(k)} CLK={clk}")
        out.setdefault(k, {})["eval" if clk == "1" else "pre"] = int(y)
    if sorted(out) != list(range(32)) or any(len(v) != 2 for v in out.values()):
        raise VerilogError("model run did not report all 32 patterns with both CLK values")
    return out


def compare(sim: dict[int, dict[str, float]], exp: dict[int, dict[str, int]], vdd: float) -> list[str]:
    """Mismatches (empty when none).  A simulated level counts as 1 above 0.8 VDD, 0 below
    0.2 VDD; anything between is a mismatch."""
    bad = []
    for k in range(32):
        for phase in ("pre", "eval"):
            v = sim[k][phase]
            lvl = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
            want = exp[k][phase]
            if phase == "pre" and want != 0:
                bad.append(f"{pattern_name(k)}: model gives Y={want} during precharge")
            if lvl != want:
                bad.append(f"{pattern_name(k)} {phase}: V(Y)={v:.3f} V, model {want}")
    return bad


__all__ = ["expected", "compare", "VerilogError", "INPUTS"]
