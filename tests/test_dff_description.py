"""The static flip-flop's description (kind static_dff, cells/idom_dff_1) and its schematic.

a) The description loads as a DffCell: one data input, clock, rising edge, one output, the
   template's rails, 22 devices in eight roles, every size key a device names. It is listed by
   ``cell_names(kinds=SEQ_KINDS)`` exactly when cells/list.txt holds it (it does not yet; a
   list in a tmp folder that holds it lists it), never by the row-cell listing.
b) Each check of the loader is shown to fail on a damaged copy (one damage per case, written to
   a tmp folder and loaded from there): a device on the wrong net, a transmission gate's or a
   feedback tristate's clock gates swapped, a device of the wrong type, a net neither a port
   nor declared, a size key missing or sizing no device or sizing both device types, sizes
   below the least contacted width or Gat.a, off the grid, outside the template's bands, a
   port missing or extra, supplies renamed or swapped, roles missing, repeating or naming
   nothing, the edge, the function, the fault entries. Each raises DescriptionError with the
   reason of its check; the undamaged copy loads from the same tmp folder, and a copy with a
   device's drain and source exchanged loads (the channel has no direction).
c) The hand-written schematic equals the description: the .SUBCKT line is port_order, the
   PININFO directions are inputs / clock in, output out, supplies both; every device line
   (name, drain, gate, source, body, model, w, l, m, ng) is the description's device with its
   size, and no other device stands there. The comparison is shown to see a gate moved and a
   width changed in a copy of the schematic.
d) The Verilog model compiles in Icarus (-g2012 -gspecify; the only warnings allowed are that
   timing checks are ignored) with its specify block's arcs and checks, and a short testbench
   sees Q take D at the rising edge only, hold with the clock parked high and low, and go to x
   when the notifier toggles (Icarus ignores $setuphold and $width, so the testbench toggles it).
"""
from __future__ import annotations

import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from cells.describe import (SEQ_KINDS, DescriptionError, DffCell, all_cell_names, cell_names,
                            load)
from conftest import ROOT

DFF = "idom_dff_1"
RAW = yaml.safe_load((ROOT / "cells" / DFF / "cell.yaml").read_text())


def _load_copy(d: dict, tmp_path: Path, folder: str = DFF):
    (tmp_path / folder).mkdir(parents=True, exist_ok=True)
    (tmp_path / folder / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    return load(folder, tmp_path)


def _dev(d: dict, name: str) -> dict:
    return next(e for e in d["devices"] if e["name"] == name)


# -- a) the description --------------------------------------------------------------------------
def test_description_loads():
    c = load(DFF)
    assert isinstance(c, DffCell) and c.kind in SEQ_KINDS
    assert (c.inputs, c.clock, c.output, c.edge) == (["D"], "CLK", "Q", "rising")
    assert (c.power, c.ground) == ("VDD", "VSS")
    assert c.port_order == ["D", "CLK", "Q", "VDD", "VSS"] and c.signals == ["D", "CLK", "Q"]
    assert c.outputs == ["Q"] and c.function == "D"
    assert len(c.devices) == 22 and len(set(c.all_devices)) == 22
    assert sorted(n for v in c.roles.values() for n in v) == sorted(c.all_devices)
    assert set(c.sizes) == {d.size for d in c.devices} | {"L"}
    assert c.inner_nets == ["CLKB", "CLKBB", "ML", "MLB", "SL", "SLB", "MFP", "MFN", "SFP", "SFN"]
    assert c.counterpart["cell"] == "sg13g2_dfrbpq_1"
    for p in (c.yaml_path, c.schematic, c.verilog):
        assert p.is_file(), p


def test_listed_as_sequential_only_when_in_the_list(tmp_path):
    listed = all_cell_names()
    assert cell_names(kinds=SEQ_KINDS) == [n for n in listed if n == DFF]
    assert DFF not in cell_names()
    # a list that holds it: the sequential listing has it, the row listing does not
    for n in ("idom_ao32_1", DFF):
        shutil.copytree(ROOT / "cells" / n, tmp_path / n)
    (tmp_path / "list.txt").write_text(f"idom_ao32_1\n{DFF}\n")
    assert cell_names(tmp_path / "list.txt", kinds=SEQ_KINDS) == [DFF]
    assert cell_names(tmp_path / "list.txt") == ["idom_ao32_1"]


# -- b) damaged copies ---------------------------------------------------------------------------
def _set(name, **kw):
    def f(d):
        _dev(d, name).update(kw)
    return f


def _swap_gates(a, b):
    def f(d):
        x, y = _dev(d, a), _dev(d, b)
        x["g"], y["g"] = y["g"], x["g"]
    return f


def _sizes(**kw):
    def f(d):
        for k, v in kw.items():
            if v is None:
                d["sizes"].pop(k)
            else:
                d["sizes"][k] = v
    return f


def _shared_size_key(d):
    _dev(d, "MPq")["size"] = "Wnq"
    d["sizes"].pop("Wpq")


def _role_drop(role, name):
    def f(d):
        d["roles"][role] = [x for x in d["roles"][role] if x != name]
    return f


def _role_move(name, src, dst):
    def f(d):
        d["roles"][src] = [x for x in d["roles"][src] if x != name]
        d["roles"][dst] = d["roles"][dst] + [name]
    return f


def _role_add(role, name):
    def f(d):
        d["roles"][role] = d["roles"][role] + [name]
    return f


def _top(key, value):
    def f(d):
        d[key] = value
    return f


def _net(key, value):
    def f(d):
        d["nets"][key] = value
    return f


def _port_order_missing(d):
    d["port_order"] = [p for p in d["port_order"] if p != "Q"]


def _device_field_missing(d):
    _dev(d, "MNm").pop("size")


def _device_repeated(d):
    d["devices"].append(dict(_dev(d, "MNm")))


def _nets_key_missing(d):
    d["nets"].pop("slave_fb")


def _fault(key, value):
    def f(d):
        d["faults"][key] = value
    return f


def _counterpart_without_cell(d):
    d["counterpart"].pop("cell")


DAMAGES = [
    ("device_on_wrong_net", _set("MNm", d="SLB"), "does not fit role master_inverter"),
    ("output_inverter_input_from_master", _set("MPq", g="ML"), "role output_inverter"),
    ("master_tg_gates_swapped", _swap_gates("MNt1", "MPt1"), "role master_tg"),
    ("slave_tg_gates_swapped", _swap_gates("MNt2", "MPt2"), "role slave_tg"),
    ("master_feedback_clock_gates_swapped", _swap_gates("MPf1b", "MNf1b"),
     "role master_feedback"),
    ("slave_feedback_clock_gates_swapped", _swap_gates("MPf2b", "MNf2b"), "role slave_feedback"),
    ("feedback_stack_order_swapped", _swap_gates("MPf2a", "MPf2b"), "role slave_feedback"),
    ("master_tg_on_the_slave_side", _set("MNt1", s="MLB"), "role master_tg"),
    ("clock_inverter_input_from_data", _set("MPck1", g="D"), "role clock_inverters"),
    ("device_type_flipped", _set("MNq", type="pmos"), "role output_inverter"),
    ("device_type_unknown", _set("MNq", type="nfet"), "not nmos or pmos"),
    ("net_not_declared", _set("MNm", s="VGND"), "neither a port nor a net"),
    ("device_field_missing", _device_field_missing, "a device is"),
    ("device_repeated", _device_repeated, "repeat"),
    ("size_key_missing", _sizes(Wnq=None), "size Wnq missing"),
    ("length_missing", _sizes(L=None), "size L missing"),
    ("size_key_sizes_nothing", _sizes(Wx=0.50), "sizes no device"),
    ("size_key_sizes_both_types", _shared_size_key, "both NMOS and PMOS"),
    ("size_not_positive", _sizes(Wp=0), "positive"),
    ("size_below_least_width", _sizes(Wnf=0.25), "least contacted width"),
    ("length_below_gat_a", _sizes(L=0.12), "Gat_a"),
    ("size_off_grid", _sizes(Wn=0.742), "grid"),
    ("nmos_above_band", _sizes(Wnq=1.00), "NMOS band"),
    ("pmos_above_band", _sizes(Wpq=1.30), "PMOS band"),
    ("port_order_missing_a_port", _port_order_missing, "port_order"),
    ("port_order_extra_port", _top("port_order", ["D", "CLK", "Q", "VDD", "VSS", "EN"]),
     "port_order"),
    ("supplies_renamed", _top("supplies", {"power": "VPWR", "ground": "VGND"}), "rails"),
    ("supplies_swapped", _top("supplies", {"power": "VSS", "ground": "VDD"}), "rails"),
    ("two_data_inputs", _top("inputs", ["D", "E"]), "one data input"),
    ("falling_edge", _top("edge", "falling"), "rising edge"),
    ("function_not_the_data_input", _top("function", "!D"), "next state"),
    ("function_names_a_non_input", _top("function", "CLK"), "not a pin"),
    ("nets_key_missing", _nets_key_missing, "nets must hold"),
    ("net_names_a_port", _net("clock_b", "CLK"), "name a port"),
    ("nets_repeat", _net("slave", ["SL", "ML"]), "repeat"),
    ("master_one_net", _net("master", ["ML"]), "must name 2 nets"),
    ("device_without_role", _role_drop("output_inverter", "MNq"), "have no role"),
    ("device_in_two_roles", _role_add("slave_inverter", "MNq"), "two roles"),
    ("role_names_no_device", _role_add("slave_inverter", "MNx"), "not devices"),
    ("device_in_the_wrong_role", _role_move("MNck1", "clock_inverters", "master_tg"),
     "clock_inverters"),
    ("role_missing", lambda d: d["roles"].pop("slave_tg"), "roles must be"),
    ("name_differs_from_folder", _top("name", "idom_dff_2"), "differs from its folder"),
    ("fault_inner_cut_on_a_port", _fault("inner_cut", "Q"), "not an inner net"),
    ("fault_size_of_no_device", _fault("size_faults", [{"device": "MNx", "param": "w"}]),
     "size_faults"),
    ("fault_label_swap_of_a_supply", _fault("label_swap", ["D", "VDD"]), "two signal ports"),
    ("counterpart_without_kit_cell", _counterpart_without_cell, "counterpart"),
]


def test_undamaged_copy_loads(tmp_path):
    c = _load_copy(copy.deepcopy(RAW), tmp_path)
    ref = load(DFF)
    assert (c.devices, c.roles, c.sizes, c.nets) == (ref.devices, ref.roles, ref.sizes, ref.nets)


def test_drain_and_source_exchanged_loads(tmp_path):
    d = copy.deepcopy(RAW)
    e = _dev(d, "MNt1")
    e["d"], e["s"] = e["s"], e["d"]
    c = _load_copy(d, tmp_path)
    assert c.device("MNt1").channel == load(DFF).device("MNt1").channel


@pytest.mark.parametrize("case", DAMAGES, ids=[x[0] for x in DAMAGES])
def test_damaged_copy_refused(case, tmp_path):
    label, damage, why = case
    d = copy.deepcopy(RAW)
    damage(d)
    assert d != RAW, label
    with pytest.raises(DescriptionError) as e:
        _load_copy(d, tmp_path)
    assert why in str(e.value), f"{label}: {e.value}"


# -- c) the schematic equals the description ------------------------------------------------------
_UNIT = {"n": 1e-3, "u": 1.0}


def _um(v: str) -> float:
    m = re.fullmatch(r"([0-9.]+)([nu])", v)
    assert m, v
    return round(float(m.group(1)) * _UNIT[m.group(2)], 6)


def parse_cdl(text: str, name: str) -> dict:
    """{ports, pininfo, devices: {name: (d, g, s, b, model, {param: value})}} of subckt name."""
    m = re.search(rf"^\.SUBCKT {re.escape(name)} (.*?)$(.*?)^\.ENDS", text, re.M | re.S)
    assert m, f"no .SUBCKT {name}"
    out = {"ports": m.group(1).split(), "pininfo": {}, "devices": {}}
    for ln in m.group(2).splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "*.PININFO":
            out["pininfo"] = dict(x.split(":") for x in w[1:])
        elif w[0].startswith("*"):
            continue
        else:
            assert w[0][0] == "M" and len(w) >= 6, ln
            params = dict(x.split("=") for x in w[6:])
            assert w[0] not in out["devices"], ln
            out["devices"][w[0]] = (*w[1:6], params)
    return out


def schematic_differences(c, text: str) -> list[str]:
    """Every way the schematic text differs from the description c (empty: equal)."""
    s = parse_cdl(text, c.name)
    bad = []
    if s["ports"] != c.port_order:
        bad.append(f"ports {s['ports']} != {c.port_order}")
    want_dir = {**{p: "I" for p in c.inputs + [c.clock]}, c.output: "O", c.power: "B",
                c.ground: "B"}
    if s["pininfo"] != want_dir:
        bad.append(f"PININFO {s['pininfo']} != {want_dir}")
    if sorted(s["devices"]) != sorted(c.all_devices):
        bad.append(f"devices {sorted(s['devices'])} != {sorted(c.all_devices)}")
    for dv in c.devices:
        if dv.name not in s["devices"]:
            continue
        d, g, src, b, model, p = s["devices"][dv.name]
        want = (dv.d, dv.g, dv.s, c.body(dv), f"sg13_lv_{dv.type}")
        if (d, g, src, b, model) != want:
            bad.append(f"{dv.name}: {(d, g, src, b, model)} != {want}")
        if set(p) != {"m", "w", "l", "ng"} or p["m"] != "1" or p["ng"] != "1":
            bad.append(f"{dv.name}: parameters {p}")
            continue
        if _um(p["w"]) != round(c.width(dv), 6) or _um(p["l"]) != round(c.length, 6):
            bad.append(f"{dv.name}: w={p['w']} l={p['l']} != {dv.size}={c.width(dv)} "
                       f"L={c.length}")
    return bad


def test_schematic_equals_description():
    c = load(DFF)
    text = c.schematic.read_text()
    assert text.count(".SUBCKT") == 1
    assert schematic_differences(c, text) == []
    nets = {n for dv in parse_cdl(text, c.name)["devices"].values() for n in dv[:4]}
    assert nets == set(c.port_order) | set(c.inner_nets)


@pytest.mark.parametrize("edit", [
    ("MNt1 ML CLKB D VSS", "MNt1 ML CLKBB D VSS"),      # a gate moved
    ("MPq Q SL VDD VDD sg13_lv_pmos m=1 w=1.24u", "MPq Q SL VDD VDD sg13_lv_pmos m=1 w=1.25u"),
    ("MNf2a SFN SLB VSS VSS", "MNf2a SFN SLB VSS VDD"),      # a body moved
    (".SUBCKT idom_dff_1 D CLK Q", ".SUBCKT idom_dff_1 CLK D Q"),
], ids=["gate", "width", "body", "port_order"])
def test_schematic_comparison_sees_a_change(edit):
    c = load(DFF)
    text = c.schematic.read_text()
    assert edit[0] in text, edit
    assert schematic_differences(c, text.replace(edit[0], edit[1], 1))


# -- d) the Verilog model ------------------------------------------------------------------------
TB = """`timescale 1ns/1ps
module tb;
  reg D, CLK;
  wire Q;
  integer bad = 0;
  {name} dut (.D(D), .CLK(CLK), .Q(Q));
  task want(input v); begin if (Q !== v) begin bad = bad + 1;
    $display("BADQ %b want %b at %0t", Q, v, $time); end end endtask
  initial begin
    CLK = 0; D = 0;
    #1 want(1'bx);
    #5 CLK = 1; #1 want(0);
    D = 1; #5 want(0);
    CLK = 0; #5 want(0);
    #5 CLK = 1; #1 want(1);
    D = 0; #20 want(1);
    CLK = 0; #20 want(1);
    #5 CLK = 1; #1 want(0);
    dut.notifier = 0; #1 dut.notifier = 1; #1 want(1'bx);
    CLK = 0; D = 1; #5 CLK = 1; #1 want(1);
    $display("BAD %0d", bad);
    $finish;
  end
endmodule
"""


def test_verilog_model(tmp_path):
    c = load(DFF)
    src = c.verilog.read_text()
    assert src.count("endmodule") == 1
    m = re.search(rf"^module {c.name} \((.*?)\);", src, re.M)
    assert m and [p.strip() for p in m.group(1).split(",")] == c.signals
    ck, d, q = c.clock, c.inputs[0], c.output
    for pat in (rf"\(posedge {ck} => \({q} : {d}\)\)",
                rf"\$setuphold\(posedge {ck}, posedge {d},.*notifier\)",
                rf"\$setuphold\(posedge {ck}, negedge {d},.*notifier\)",
                rf"\$width\(posedge {ck},.*notifier\)", rf"\$width\(negedge {ck},.*notifier\)"):
        assert re.search(pat, src), pat
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} not on PATH")
    (tmp_path / "tb.v").write_text(TB.replace("{name}", c.name))
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "a.out"),
                        str(tmp_path / "tb.v"), str(c.verilog)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for line in r.stderr.splitlines():
        assert "Timing checks are not supported" in line, line
    r = subprocess.run(["vvp", "-n", str(tmp_path / "a.out")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "BAD 0" in r.stdout, r.stdout
