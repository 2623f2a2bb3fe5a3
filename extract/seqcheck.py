"""Function of a flip-flop netlist after extraction: a clocked bit sequence in ngspice at the
typ and slow corners, compared with the cell's Verilog model run on the same sequence in
Icarus Verilog.

Usage:
    python -m extract.seqcheck --netlist build/extract/<cell>.spice --cell <cell> \
        --run-dir build/extract/seq_<cell> [--model <file.v>] > <cell>.seq_function.txt

The cell (its data input, clock, output, supplies, capturing edge and Verilog model) is read
from its description (cells/<cell>/cell.yaml, kind static_dff) through cells/describe.py; no
pin or net is named here.

Stimulus (the same in both simulators):
  - the data bits: BITS, the 127-bit output of a 7-bit maximal-length LFSR (x^7 + x^6 + 1,
    fixed seed SEED): it holds every transition (0->0, 0->1, 1->0, 1->1) and runs of seven
    ones and six zeros; check_bits() refuses a list with fewer than MIN_BITS bits, a missing
    transition or no run of RUN_MIN of each value;
  - the clock: period PERIOD = 5 ns (200 MHz), low for the first half of each period and high
    for the second, edges EDGE (0-100 %) centred on k PERIOD + PERIOD/2 (rising edge k) and
    (k+1) PERIOD; the period is comfortably slow: the clock-to-output delay of the cells of
    this library is below 0.5 ns at the slow corner, each phase is 2.5 ns;
  - bit k is applied at k PERIOD + PERIOD/4 (the middle of the low phase of cycle k, 1.25 ns
    from either clock edge; bit 0 from the start) with the same edge time, and is captured by
    rising edge k;
  - the output is sampled SAMPLE_BEFORE (100 ps) before each rising edge k+1, k = 0 .. n-1
    (one sample per bit: the value the edge k left), n + 1 rising edges in all; the output
    drives LOAD (5 fF).
ngspice (the extracted netlist, its ports read from its .subckt line): one transient per corner
(CORNERS: typ_1p20V_25C = mos_tt 1.20 V 25 C and slow_1p08V_125C = mos_ss 1.08 V 125 C, from
char/corners.py), one thread per run, the two corners at once; a sample reads 1 above
HIGH = 0.8 VDD, 0 below LOW = 0.2 VDD, anything between fails.
Icarus Verilog (``iverilog -g2012``, ``vvp``): a testbench written here reads the same bit
list (``$readmemb``), drives the model with the same edge times (1 ps resolution) and prints the
model's output at the same sample times. A sample whose model value is not 0 or 1 fails.

The check passes only when ngspice's value equals the model's at every sample of both
corners. Report (stdout): the stimulus, BITS, one SAMPLE line per corner per sample (expected
from Icarus, measured from ngspice), one CORNER line per corner, and as the last line
RESULT PASS or RESULT FAIL. Anything that cannot run (no netlist, an ngspice or iverilog error,
a missing sample) is RESULT FAIL, never a skip. Exit status 0 only on RESULT PASS.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cells.describe import DescriptionError, DffCell, load
from char.corners import get as get_corner
from extract.netlist import read_subckt

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
PERIOD_PS = 5000            # clock period, ps
EDGE_PS = 50                # clock and data edge time (0-100 %), ps
SAMPLE_BEFORE_PS = 100      # samples this long before each rising clock edge, ps
LOAD_F = 5e-15              # output load, F
HIGH, LOW = 0.8, 0.2        # fractions of VDD
MIN_BITS = 64
RUN_MIN = 5                 # the bit list must hold a run of this many of each value
SEED = 0b1000000
TSTEP_PS, TMAX_PS = 10, 50  # ngspice print step and largest internal step, ps
_BAD = ("error", "failed", "timestep too small", "singular matrix", "no convergence",
        "non-increasing pwl")


class SeqError(RuntimeError):
    pass


def lfsr_bits(n: int = 127, seed: int = SEED) -> list[int]:
    """n bits of the 7-bit Fibonacci LFSR x^7 + x^6 + 1 (period 127) from ``seed``."""
    s, out = seed & 0x7F, []
    if not s:
        raise SeqError("the LFSR seed must not be 0")
    for _ in range(n):
        out.append(s & 1)
        fb = ((s >> 0) ^ (s >> 1)) & 1          # taps 7 and 6 of the shift-right form
        s = (s >> 1) | (fb << 6)
    return out


BITS = lfsr_bits()


def runs(bits: list[int]) -> dict[int, int]:
    """The longest run of each value."""
    best, cur = {0: 0, 1: 0}, 0
    for i, b in enumerate(bits):
        cur = cur + 1 if i and bits[i - 1] == b else 1
        best[b] = max(best[b], cur)
    return best


def check_bits(bits: list[int]) -> None:
    """Refuse a bit list that is too short, holds anything but 0 and 1, lacks a transition
    or a run of RUN_MIN of each value."""
    if any(b not in (0, 1) for b in bits):
        raise SeqError("the bit list holds values other than 0 and 1")
    if len(bits) < MIN_BITS:
        raise SeqError(f"{len(bits)} bits; at least {MIN_BITS} are asked for")
    trans = {(a, b) for a, b in zip(bits, bits[1:])}
    lack = sorted({(0, 0), (0, 1), (1, 0), (1, 1)} - trans)
    if lack:
        raise SeqError(f"the bit list lacks the transitions {lack}")
    r = runs(bits)
    if min(r.values()) < RUN_MIN:
        raise SeqError(f"the bit list's longest runs are {r}; at least {RUN_MIN} of each "
                       f"are asked for")


def edge_ps(k: int) -> int:
    """Time of rising clock edge k (its 50 % point), ps."""
    return k * PERIOD_PS + PERIOD_PS // 2


def data_ps(k: int) -> int:
    """Time bit k is applied (the 50 % point of its edge), ps: the middle of the low phase."""
    return k * PERIOD_PS + PERIOD_PS // 4


def sample_ps(k: int) -> int:
    """Time of sample k (the value left by rising edge k), ps."""
    return edge_ps(k + 1) - SAMPLE_BEFORE_PS


def stop_ps(n: int) -> int:
    return edge_ps(n)


def _pins(c: DffCell) -> tuple[str, str, str]:
    if len(c.inputs) != 1 or c.edge != "rising":
        raise SeqError(f"{c.name}: this check drives one data input and a rising-edge clock "
                       f"(inputs {c.inputs}, edge {c.edge})")
    return c.inputs[0], c.clock, c.output


# -- Icarus ------------------------------------------------------------------------------------
def testbench(c: DffCell, n: int, bits_file: str) -> str:
    """A testbench of the model: reads n bits from bits_file, drives them and prints
    ``SAMPLE <k> <value>`` at each sample time, then ``DONE``."""
    d, ck, q = _pins(c)
    half, quarter = PERIOD_PS // 2, PERIOD_PS // 4
    return f"""`timescale 1ps/1ps
// testbench of the function check (extract/seqcheck.py), written per run
module seqcheck_tb;
  reg bits [0:{n - 1}];
  reg din, ck;
  wire qout;
  integer i, kc, kd, ks;
  {c.name} dut (.{d}(din), .{ck}(ck), .{q}(qout));
  initial begin
    $readmemb("{bits_file}", bits);
    for (i = 0; i < {n}; i = i + 1)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
        $display("ERROR bit %0d is %b", i, bits[i]);
        $finish;
      end
    ck = 1'b0;
    din = bits[0];
  end
  // rising edge k at k*{PERIOD_PS} + {half} ps, falling edge at (k+1)*{PERIOD_PS} ps
  initial begin
    #{half};
    for (kc = 0; kc <= {n}; kc = kc + 1) begin
      ck = 1'b1;
      #{half};
      ck = 1'b0;
      #{half};
    end
  end
  // bit k applied at k*{PERIOD_PS} + {quarter} ps (the middle of the low phase)
  initial begin
    #{quarter};
    for (kd = 1; kd < {n}; kd = kd + 1) begin
      #{PERIOD_PS};
      din = bits[kd];
    end
  end
  // sample k at rising edge k+1 - {SAMPLE_BEFORE_PS} ps
  initial begin
    #{sample_ps(0)};
    for (ks = 0; ks < {n}; ks = ks + 1) begin
      $display("SAMPLE %0d %0t %b", ks, $time, qout);
      if (ks < {n - 1}) #{PERIOD_PS};
    end
    $display("DONE");
    $finish;
  end
endmodule
"""


def run_model(c: DffCell, model: Path, bits: list[int], run_dir: Path) -> list[str]:
    """The model's output at each sample ('0', '1', 'x' or 'z'), from Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SeqError(f"{tool} is not on PATH")
    if not model.is_file():
        raise SeqError(f"Verilog model missing: {model}")
    d = run_dir / "icarus"
    d.mkdir(parents=True)
    (d / "bits.txt").write_text("".join(f"{b}\n" for b in bits))
    (d / "tb.v").write_text(testbench(c, len(bits), "bits.txt"))
    p = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(model.resolve())],
                       cwd=d, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (d / "iverilog.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (d / "tb.vvp").is_file():
        raise SeqError(f"iverilog exited {p.returncode}: {(p.stdout + p.stderr).strip()[:500]}")
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=d, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (d / "vvp.out").write_text(out)
    if p.returncode != 0:
        raise SeqError(f"vvp exited {p.returncode}: {out.strip()[:500]}")
    if re.search(r"^\s*ERROR", out, re.M) or "DONE" not in out.split():
        raise SeqError(f"the testbench did not run to its end: {out.strip()[:500]}")
    vals: dict[int, str] = {}
    for m in re.finditer(r"^SAMPLE (\d+) (\d+) (\S+)$", out, re.M):
        k, t, v = int(m.group(1)), int(m.group(2)), m.group(3).lower()
        if k in vals:
            raise SeqError(f"the model printed sample {k} twice")
        if t != sample_ps(k):
            raise SeqError(f"the model's sample {k} at {t} ps, expected at {sample_ps(k)} ps")
        vals[k] = v
    miss = [k for k in range(len(bits)) if k not in vals]
    if miss:
        raise SeqError(f"the model printed no sample {miss[:5]}")
    return [vals[k] for k in range(len(bits))]


# -- ngspice -----------------------------------------------------------------------------------
def _pwl(bits: list[int], vdd: float) -> str:
    pts = [(0, bits[0])]
    for k in range(1, len(bits)):
        t = data_ps(k)
        pts += [(t - EDGE_PS // 2, bits[k - 1]), (t + EDGE_PS // 2, bits[k])]
    return " ".join(f"{t}p {v * vdd:g}" for t, v in pts)


def deck(c: DffCell, netlist: Path, corner: str, bits: list[int]) -> str:
    k = get_corner(corner)
    d, ck, q = _pins(c)
    sub = read_subckt(netlist, c.name)
    conn = {c.power: "vdd", c.ground: "0", ck: "ck", d: "din", q: "qout"}
    if sorted(sub.ports) != sorted(conn):
        raise SeqError(f".subckt ports {sub.ports} are not the description's pins "
                       f"{sorted(conn)}")
    n = len(bits)
    half = PERIOD_PS // 2
    lines = [f"* function check of {c.name} ({netlist.name}), corner {corner}",
             f".lib cornerMOSlv.lib {k.section}",
             f".include {netlist.resolve()}",
             f".temp {k.temp:g}",
             f"Vdd vdd 0 {k.vdd:g}",
             # rising edge k centred on k*PERIOD + PERIOD/2, falling edge on (k+1)*PERIOD
             f"Vck ck 0 PULSE(0 {k.vdd:g} {half - EDGE_PS // 2}p {EDGE_PS}p {EDGE_PS}p "
             f"{half - EDGE_PS}p {PERIOD_PS}p)",
             f"Vdin din 0 PWL({_pwl(bits, k.vdd)})",
             f"Xdut {' '.join(conn[p] for p in sub.ports)} {c.name}",
             f"Cload qout 0 {LOAD_F:g}",
             ".control", "set num_threads=1",
             f"tran {TSTEP_PS}p {stop_ps(n)}p 0 {TMAX_PS}p"]
    for i in range(n):
        lines.append(f"meas tran s{i} find v(qout) at={sample_ps(i)}p")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(c: DffCell, netlist: Path, corner: str, bits: list[int],
               run_dir: Path) -> list[float]:
    """ngspice's output voltage at each sample at one corner (one thread)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SeqError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SeqError("ngspice is not on PATH")
    d = run_dir / corner
    d.mkdir(parents=True)
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SeqError(f"kit .spiceinit missing: {init}")
    shutil.copy(init, d)
    (d / "seq.sp").write_text(deck(c, netlist, corner, bits))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "seq.sp"], cwd=d, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (d / "ngspice.out").write_text(out)
    if p.returncode != 0:
        raise SeqError(f"ngspice exited {p.returncode}; see {d / 'ngspice.out'}")
    bad = [ln for ln in out.splitlines() if any(b in ln.lower() for b in _BAD)]
    if bad:
        raise SeqError(f"ngspice reported: {bad[:3]}")
    vals = []
    for i in range(len(bits)):
        m = re.findall(rf"^\s*s{i}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if len(m) != 1:
            raise SeqError(f"measurement s{i} {'missing from' if not m else 'repeated in'} "
                           f"the ngspice output")
        vals.append(float(m[0]))
    return vals


def read_level(v: float, vdd: float) -> str:
    return "1" if v > HIGH * vdd else "0" if v < LOW * vdd else "?"


# -- the check ---------------------------------------------------------------------------------
def check(netlist: Path, c: DffCell, run_dir: Path, model: Path | None = None,
          bits: list[int] | None = None, corners=CORNERS) -> tuple[bool, list[str]]:
    """Run the check; returns (pass, report lines), the last line RESULT PASS|FAIL. Every
    error is a FAIL line in the report, never an exception."""
    bits = list(BITS if bits is None else bits)
    model = Path(model) if model else getattr(c, "verilog", None)
    lines = [f"function check of {c.name} after extraction (extract/seqcheck.py)",
             f"netlist {netlist}",
             f"model {model} (Icarus Verilog, iverilog -g2012)",
             f"clock period {PERIOD_PS / 1000:g} ns ({1e6 / PERIOD_PS:g} MHz), low the first "
             f"half, high the second; edges {EDGE_PS} ps (0-100 %); rising edge k at "
             f"k*{PERIOD_PS / 1000:g} + {PERIOD_PS / 2000:g} ns",
             f"data: bit k applied at k*{PERIOD_PS / 1000:g} + {PERIOD_PS / 4000:g} ns (the middle "
             f"of the low phase), captured by rising edge k",
             f"samples: the output {SAMPLE_BEFORE_PS} ps before each rising edge k+1, "
             f"k = 0 .. {len(bits) - 1}; load {LOAD_F * 1e15:g} fF; reads 1 above {HIGH:g} VDD, "
             f"0 below {LOW:g} VDD, anything between fails",
             f"corners {', '.join(corners)}"]
    ok = True
    try:
        check_bits(bits)
    except SeqError as e:
        lines.append(f"ERROR bits: {e}")
        ok = False
    lines.append(f"BITS {len(bits)} {''.join(map(str, bits))}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if not isinstance(c, DffCell):
        lines += [f"ERROR {c.name}: kind {c.kind} is not a flip-flop description"]
        lines += [f"CORNER {k} FAIL: not run" for k in corners] + ["RESULT FAIL"]
        return False, lines
    t0 = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=len(corners) + 1) as ex:
        fut_model = ex.submit(run_model, c, model, bits, run_dir)
        futs = {k: ex.submit(run_corner, c, netlist, k, bits, run_dir) for k in corners}
        try:
            want = fut_model.result()
            want_err = None
        except Exception as e:          # noqa: BLE001 (any failure is a FAIL line)
            want, want_err = None, f"{type(e).__name__}: {e}"
            lines.append(f"ERROR model: {e}")
        got: dict = {}
        for k, f in futs.items():
            try:
                got[k] = f.result()
            except Exception as e:      # noqa: BLE001
                got[k] = e
    for k in corners:
        vdd = get_corner(k).vdd
        r = got[k]
        if isinstance(r, Exception):
            lines.append(f"ERROR {k}: {type(r).__name__}: {r}")
            lines.append(f"CORNER {k} FAIL: ngspice did not run to its end")
            ok = False
            continue
        if want is None:
            lines.append(f"CORNER {k} FAIL: no expected values ({want_err})")
            ok = False
            continue
        agree = 0
        for i, (w, v) in enumerate(zip(want, r)):
            m = read_level(v, vdd)
            good = w in ("0", "1") and m == w
            agree += good
            lines.append(f"SAMPLE {k} {i} t={sample_ps(i) / 1000:.3f}ns bit={bits[i]} "
                         f"expected={w} measured={v:.4f}V read={m} {'PASS' if good else 'FAIL'}")
        good = agree == len(bits) == len(r) == len(want)
        ok &= good
        lines.append(f"CORNER {k} {'PASS' if good else 'FAIL'}: {agree} of {len(bits)} samples "
                     f"agree with the model (VDD {vdd:g} V)")
    lines.append(f"run time {time.monotonic() - t0:.1f} s (the corners at once, one thread each)")
    lines.append(f"RESULT {'PASS' if ok else 'FAIL'}")
    return ok, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True, help="the cell (cells/<cell>/cell.yaml)")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--model", default=None, help="default: the description's Verilog model")
    a = ap.parse_args(argv)
    try:
        c = load(a.cell)
    except (DescriptionError, OSError) as e:
        print(f"ERROR description: {e}")
        for k in CORNERS:
            print(f"CORNER {k} FAIL: not run")
        print("RESULT FAIL")
        return 1
    ok, lines = check(Path(a.netlist), c, Path(a.run_dir), Path(a.model) if a.model else None)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
