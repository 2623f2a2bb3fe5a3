"""Function of the flip-flop after extraction (issue 9): the extracted netlists of every cell of
kind static_dff (cells.describe.SEQ_KINDS) pass the extraction's device-level check and the
function check of a clocked bit sequence at typ and slow against the Verilog model in Icarus
(extract/seqcheck.py, reports build/extract/<cell>.seq_function.txt and .rc_seq_function.txt
from `make extract`). Each check is shown to fail on damaged copies: the slave transmission
gate's two clock gates exchanged in the extracted netlist, the netlist cut short, the model's
output inverted, a report lacking a corner; and the extraction's device check refuses an
extracted netlist with two device gates exchanged. A missing build output fails (never
skips)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from cells.describe import SEQ_KINDS, cell_names, load
from conftest import BUILD, need
from extract import device_check, seqcheck
from extract import magic_extract as mx
from extract.netlist import collapse_resistors, read_subckt

DFF = "idom_dff_1"
SEQS = cell_names(kinds=SEQ_KINDS)
REPORTS = ["seq_function", "rc_seq_function"]
NETLISTS = ["spice", "rc.spice"]


def ext(cell: str, stem: str) -> Path:
    return need(BUILD / "extract" / f"{cell}.{stem}")


# -- the report --------------------------------------------------------------------------------
def judge_report(text: str, corners=seqcheck.CORNERS, min_samples: int = seqcheck.MIN_BITS):
    """Problems of a function report: the last line RESULT PASS, one CORNER ... PASS line per
    corner, per corner the samples 0 .. n-1 once each, n at least min_samples and the BITS
    count, every sample PASS with its expected value equal to its read value."""
    lines = text.splitlines()
    probs = []
    if not lines or lines[-1] != "RESULT PASS":
        probs.append(f"last line {lines[-1] if lines else None!r}, not 'RESULT PASS'")
    bits = [ln.split() for ln in lines if ln.startswith("BITS ")]
    if len(bits) != 1 or len(bits[0]) != 3 or int(bits[0][1]) != len(bits[0][2]):
        probs.append("no single BITS line with its count")
        n_bits = None
    else:
        n_bits = int(bits[0][1])
    for k in corners:
        cl = [ln for ln in lines if ln.startswith(f"CORNER {k} ")]
        if len(cl) != 1 or not cl[0].startswith(f"CORNER {k} PASS:"):
            probs.append(f"corner {k}: CORNER lines {cl}")
        samples = {}
        for ln in lines:
            m = re.match(rf"^SAMPLE {re.escape(k)} (\d+) t=\S+ bit=([01]) expected=(\S+) "
                         rf"measured=\S+V read=(\S) (PASS|FAIL)$", ln)
            if not m:
                continue
            i = int(m.group(1))
            if i in samples:
                probs.append(f"corner {k}: sample {i} twice")
            samples[i] = m.groups()[1:]
        n = len(samples)
        if n < min_samples:
            probs.append(f"corner {k}: {n} samples, fewer than {min_samples}")
        if sorted(samples) != list(range(n)) or (n_bits is not None and n != n_bits):
            probs.append(f"corner {k}: samples are not 0 .. {n_bits} - 1")
        bad = [i for i, (_, want, got, verdict) in samples.items()
               if verdict != "PASS" or want not in ("0", "1") or want != got]
        if bad:
            probs.append(f"corner {k}: samples {bad[:8]} fail")
    return probs


def test_the_library_has_a_flip_flop():
    assert DFF in SEQS, f"{DFF} is not a listed cell of kind {SEQ_KINDS}: {SEQS}"


@pytest.mark.parametrize("cell", SEQS)
@pytest.mark.parametrize("report", REPORTS)
def test_function_report_passes_at_typ_and_slow(cell, report):
    text = ext(cell, f"{report}.txt").read_text()
    assert judge_report(text) == [], text[-3000:]
    # the stimulus is the module's: every transition, long runs, the same bits as the model's
    bits = next(ln for ln in text.splitlines() if ln.startswith("BITS ")).split()[2]
    assert [int(b) for b in bits] == seqcheck.BITS
    assert "clock period 5 ns" in text


@pytest.mark.parametrize("cell", SEQS)
@pytest.mark.parametrize("stem", NETLISTS)
def test_extracted_netlist_passes_the_device_check(cell, stem):
    c = load(cell)
    p = ext(cell, stem)
    sub = read_subckt(p, cell)
    assert sub.ports == read_subckt(c.schematic, cell).ports == c.port_order
    assert mx.missing_pre_layout(p) == []
    assert (stem == "rc.spice") == bool(sub.res)
    assert sub.caps
    r = device_check.run(p, c)
    assert r.ok, r.text()
    assert set(r.devices) == set(c.all_devices)
    assert set(r.nets) == {*c.port_order, *c.inner_nets}
    names = mx.check_extracted(collapse_resistors(sub) if sub.res else sub,
                               read_subckt(c.schematic, cell), c, p.name)
    assert names == r.nets


@pytest.mark.parametrize("cell", SEQS)
@pytest.mark.parametrize("stem", ["structure.txt", "sch_structure.txt"])
def test_device_check_reports_pass(cell, stem):
    text = ext(cell, stem).read_text()
    lines = text.splitlines()
    assert lines[-1] == "RESULT PASS", text
    assert [ln.split(":")[0] for ln in lines[:-1]] == [f"PASS {t}" for t in device_check.TERMS]


@pytest.mark.parametrize("cell", SEQS)
def test_caps_json_names_every_net(cell):
    c = load(cell)
    data = json.loads(ext(cell, "caps.json").read_text())
    assert set(data["nets"]) == {*c.port_order, *c.inner_nets}
    r = device_check.run(ext(cell, "spice"), c)
    for n, e in r.nets.items():
        assert data["nets"][n]["extracted_net"] == e


# -- planted misses ----------------------------------------------------------------------------
@pytest.mark.parametrize("drop", ["corner", "samples", "result"])
def test_report_judge_refuses_a_damaged_report(drop):
    text = ext(DFF, "seq_function.txt").read_text()
    assert judge_report(text) == []
    k = seqcheck.CORNERS[1]
    lines = text.splitlines()
    if drop == "corner":          # one corner's lines gone
        lines = [ln for ln in lines if f" {k} " not in ln]
    elif drop == "samples":       # the corner cut to 63 samples
        lines = [ln for ln in lines
                 if not (ln.startswith(f"SAMPLE {k} ") and int(ln.split()[2]) >= 63)]
    else:                         # cut short: no RESULT line
        lines = lines[:-1]
    assert judge_report("\n".join(lines) + "\n")


def swap_gates(src: Path, dst: Path, pairs) -> None:
    """A copy of an extracted netlist with the gate nets of each (device, device) pair of the
    description exchanged on their extracted devices (found by the device check)."""
    c = load(DFF)
    r = device_check.run(src, c)
    assert r.ok, r.text()
    new = {}
    for a, b in pairs:
        ga, gb = r.nets[c.device(a).g], r.nets[c.device(b).g]
        assert ga != gb
        new[r.devices[a]], new[r.devices[b]] = gb, ga
    out, seen = [], set()
    for ln in src.read_text().splitlines():
        t = ln.split()
        if t and t[0] in new:
            t[2] = new[t[0]]
            seen.add(t[0])
            ln = " ".join(t)
        out.append(ln)
    assert seen == set(new)
    dst.write_text("\n".join(out) + "\n")


@pytest.mark.parametrize("pairs", [[("MNt2", "MPt2")], [("MNt2", "MPt2"), ("MPf2b", "MNf2b")]],
                         ids=["slave_tg", "slave_tg_and_feedback"])
def test_slave_clock_phases_swapped_fail_the_function_check(tmp_path, pairs):
    """The slave transmission gate's NMOS gated by clock_b and its PMOS by clock_bb (and, as
    the schematic bug slave_phases_swapped has it, the slave feedback's clock gates exchanged
    too): the slave is transparent with the master, so the output follows the data while the
    clock is low and the sample before each rising edge shows the next bit."""
    c = load(DFF)
    p = tmp_path / "swapped.spice"
    swap_gates(ext(DFF, "spice"), p, pairs)
    sub = read_subckt(p, DFF)
    ok, lines = seqcheck.check(p, c, tmp_path / "run")
    text = "\n".join(lines)
    assert not ok and lines[-1] == "RESULT FAIL", text
    for k in seqcheck.CORNERS:
        assert any(ln.startswith(f"CORNER {k} FAIL:") for ln in lines), text
        # it ran: samples were measured, and some of them differ from the model
        s = [ln for ln in lines if ln.startswith(f"SAMPLE {k} ")]
        assert len(s) == len(seqcheck.BITS)
        assert any(ln.endswith("FAIL") for ln in s) and any(ln.endswith("PASS") for ln in s)
    assert len(sub.mos) == len(c.devices)


def test_netlist_cut_short_fails(tmp_path):
    c = load(DFF)
    text = ext(DFF, "spice").read_text()
    p = tmp_path / "short.spice"
    p.write_text(text[: len(text) // 2])
    ok, lines = seqcheck.check(p, c, tmp_path / "run")
    assert not ok and lines[-1] == "RESULT FAIL"
    for k in seqcheck.CORNERS:
        assert any(ln.startswith(f"CORNER {k} FAIL:") for ln in lines)


def test_missing_netlist_fails(tmp_path):
    ok, lines = seqcheck.check(tmp_path / "none.spice", load(DFF), tmp_path / "run")
    assert not ok and lines[-1] == "RESULT FAIL"


def test_model_with_inverted_output_fails(tmp_path):
    """The comparison is not vacuous: a model whose output is the inverse of its state
    disagrees at every sample."""
    c = load(DFF)
    text = c.verilog.read_text()
    new, n = re.subn(r"\bbuf\s*\(\s*Q\s*,\s*q\s*\)", "not (Q, q)", text)
    assert n == 1
    m = tmp_path / "inverted.v"
    m.write_text(new)
    ok, lines = seqcheck.check(ext(DFF, "spice"), c, tmp_path / "run", model=m)
    assert not ok and lines[-1] == "RESULT FAIL"
    for k in seqcheck.CORNERS:
        s = [ln for ln in lines if ln.startswith(f"SAMPLE {k} ")]
        assert len(s) == len(seqcheck.BITS) and all(ln.endswith("FAIL") for ln in s)


def test_model_that_does_not_compile_fails(tmp_path):
    c = load(DFF)
    m = tmp_path / "broken.v"
    m.write_text(c.verilog.read_text().replace("endmodule", "", 1))
    ok, lines = seqcheck.check(ext(DFF, "spice"), c, tmp_path / "run", model=m)
    assert not ok and lines[-1] == "RESULT FAIL"
    assert any(ln.startswith("ERROR model:") for ln in lines)


def test_bit_list_holds_every_transition_and_long_runs():
    b = seqcheck.BITS
    seqcheck.check_bits(b)
    assert len(b) >= 64
    assert {(x, y) for x, y in zip(b, b[1:])} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert min(seqcheck.runs(b).values()) >= 5
    for bad in ([0, 1] * 40, [0] * 40 + [1] * 40, b[:63]):
        with pytest.raises(seqcheck.SeqError):
            seqcheck.check_bits(bad)


@pytest.mark.parametrize("pairs", [[("MNt2", "MPt2")], [("MNt1", "MNt2")], [("MNm", "MNs")]],
                         ids=["slave_tg_nmos_pmos", "master_slave_tg_nmos", "inverters_nmos"])
@pytest.mark.parametrize("stem", NETLISTS)
def test_extraction_refuses_two_gates_exchanged(tmp_path, pairs, stem):
    c = load(DFF)
    p = tmp_path / f"swapped.{stem}"
    swap_gates(ext(DFF, stem), p, pairs)
    r = device_check.run(p, c)
    assert not r.ok and not r.verdict("devices").ok, r.text()
    sub = read_subckt(p, DFF)
    with pytest.raises(mx.ExtractError):
        mx.check_extracted(collapse_resistors(sub) if sub.res else sub,
                           read_subckt(c.schematic, DFF), c, p.name)


def test_device_check_refuses_a_missing_and_a_resized_device(tmp_path):
    c = load(DFF)
    src = ext(DFF, "spice")
    r = device_check.run(src, c)
    lines = src.read_text().splitlines()
    gone = [ln for ln in lines if not ln.startswith(r.devices["MPf2a"] + " ")]
    p = tmp_path / "gone.spice"
    p.write_text("\n".join(gone) + "\n")
    assert not device_check.run(p, c).ok
    wide = [re.sub(r" w=0\.3u ", " w=0.305u ", ln) if ln.startswith(r.devices["MNf1a"] + " ")
            else ln for ln in lines]
    assert wide != lines
    p = tmp_path / "wide.spice"
    p.write_text("\n".join(wide) + "\n")
    assert not device_check.run(p, c).ok


def test_extraction_refuses_the_schematic_with_the_slave_phases_swapped(tmp_path):
    """The flop's deliberate schematic bug (tests/bugs/slave_phases_swapped.<cell>.schematic
    .patch, applied to a copy): the extraction's check of the schematic against the
    description fails, so no netlist would be written against it."""
    from extract.repo_copy import apply_patch, copy_repo
    from tests.conftest import ROOT
    c = load(DFF)
    copy = copy_repo(tmp_path / "repo", dirs=("cells",))
    apply_patch(copy, ROOT / "tests" / "bugs" / f"slave_phases_swapped.{DFF}.schematic.patch")
    sch = read_subckt(copy / "cells" / DFF / f"{DFF}.cdl", DFF)
    assert not device_check.check(sch, c).ok
    sub = read_subckt(ext(DFF, "spice"), DFF)
    with pytest.raises(mx.ExtractError) as e:
        mx.check_extracted(sub, sch, c, "C-extracted")
    assert "schematic" in str(e.value)
