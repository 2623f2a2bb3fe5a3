"""Block specification gate: block/spec.yaml against the SDC, the flow configuration, the per-corner
RC file, and what the flow and the sign-off STA report they used; what the flow was given for
the library (every row cell of cells/list.txt, the domino and the sequential cells, dont_use,
its GDS, the library LEF and Liberty).
Exact equality; each kind of value also gets a planted mismatch that must be caught. The
domino instances and their pins come from the block's source and the cells' descriptions."""
from __future__ import annotations

import copy
import os
import re
from pathlib import Path

import pytest

from conftest import BUILD, CELLS, ROOT, need
from block import spec_check as sc
from block import sta
from cells.describe import SEQ_KINDS, cell_names, load

BLOCK = ROOT / "block"
SPEC = BLOCK / "spec.yaml"
SDC = BLOCK / "constraint.sdc"
RES = BUILD / "block" / "flow" / "results" / "ihp-sg13g2" / "idom_block" / "base"
LOGS = BUILD / "block" / "flow" / "logs" / "ihp-sg13g2" / "idom_block" / "base"
FLOW_VARS = BUILD / "block" / "flow_vars.txt"
# {instance: cell} of the library's cells in the block's source
INSTANCES = sta.domino_instances((BLOCK / "src" / "idom_block.v").read_text())
I0, I1, I2 = sorted(INSTANCES)[:3]
D0, D1, D2 = (load(INSTANCES[i]) for i in (I0, I1, I2))
# the first instance of a cell with several outputs (the dual-rail XOR), if any
IM = next((i for i in sorted(INSTANCES) if len(load(INSTANCES[i]).outputs) > 1), "none")
# every row cell that the flow is given: the domino cells and the sequential cells
ROWCELLS = CELLS + cell_names(kinds=SEQ_KINDS)


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        pytest.fail("FLOW_HOME is not set: the platform files cannot be read")
    return Path(fh)


@pytest.fixture(scope="module")
def spec():
    return sc.load_spec(SPEC)


@pytest.fixture(scope="module")
def ports():
    return sc.design_ports((BLOCK / "src" / "idom_block.v").read_text(), "idom_block")


def typ_libs(spec) -> list[Path]:
    c = spec["corners"]["typ"]
    return ([flow_home() / "platforms" / "ihp-sg13g2" / "lib" / n for n in c["liberty_kit"]]
            + [need(BUILD / "lib" / n) for n in c["liberty_idom"]])


def normalized(sdc_path, spec, run_dir) -> dict:
    text = sc.normalize_sdc(sdc_path, need(RES / "6_final.v"), typ_libs(spec), run_dir)
    return sc.parse_written_sdc(text)


# ------------------------------------------------------------------ the real files

def test_constraint_sdc_matches_spec(spec, ports, tmp_path):
    assert sc.compare_sdc(normalized(SDC, spec, tmp_path), spec, ports, INSTANCES) == []


def test_flow_written_sdc_matches_spec(spec, ports):
    """6_final.sdc is the SDC that the flow itself wrote at its last step."""
    parsed = sc.parse_written_sdc(need(RES / "6_final.sdc").read_text())
    assert sc.compare_sdc(parsed, spec, ports, INSTANCES) == []
    assert parsed["propagated"] == [spec["clock"]["name"]]


def test_rc_file_matches_spec_and_platform(spec):
    rc = sc.parse_rc_tcl((BLOCK / "setRC.tcl").read_text())
    plat = sc.parse_rc_tcl((flow_home() / "platforms" / "ihp-sg13g2" / "setRC.tcl").read_text())
    assert sc.compare_rc(rc, spec, plat) == []


def test_config_matches_spec(spec):
    cfg = sc.parse_config_mk((BLOCK / "config.mk").read_text())
    assert sc.compare_config(cfg, spec) == []
    assert cfg["LAYER_PARASITICS_FILE"] == "$(BLOCK_DIR)/setRC.tcl"
    assert cfg["SDC_FILE"] == "$(BLOCK_DIR)/constraint.sdc"


def test_flow_logs_match_spec(spec):
    """The flow's stage logs name every Liberty file it read per corner and the RC file."""
    logs = {p.name: p.read_text() for p in sorted(need(LOGS).glob("*.log"))}
    if not logs:
        pytest.fail(f"no flow logs in {LOGS}")
    libs, rc = sc.flow_liberty_and_rc(logs)
    assert sc.compare_flow_logs(libs, rc, spec, BLOCK / "setRC.tcl") == []


def test_flow_die_area_matches_spec(spec):
    assert sc.def_die_area(need(RES / "6_final.def").read_text()) == [float(x) for x in spec["floorplan"]["die"]]


def sta_read_liberty(script: str) -> dict[str, list[str]]:
    """Corner -> Liberty file names, in order, from the read_liberty lines of an STA script."""
    got: dict[str, list[str]] = {}
    for m in re.finditer(r"^read_liberty -corner (\S+) \{([^}]*)\}$", script, re.M):
        got.setdefault(m.group(1), []).append(Path(m.group(2)).name)
    return got


def test_sta_read_spec_liberty(spec):
    """The Liberty files in the script that OpenSTA ran (build/block/sta/sta.tcl) are the spec's."""
    got = sta_read_liberty(need(BUILD / "block" / "sta" / "sta.tcl").read_text())
    assert got == {c: v["liberty_kit"] + v["liberty_idom"] for c, v in spec["corners"].items()}


def test_sta_liberty_swap_in_script_is_seen(spec):
    text = need(BUILD / "block" / "sta" / "sta.tcl").read_text()
    bad = (text.replace("idom_slow_1p08V_125C.lib", "@@SWAP@@")
           .replace("idom_typ_1p20V_25C.lib", "idom_slow_1p08V_125C.lib")
           .replace("@@SWAP@@", "idom_typ_1p20V_25C.lib"))
    assert bad != text
    assert sta_read_liberty(bad) != {c: v["liberty_kit"] + v["liberty_idom"] for c, v in spec["corners"].items()}


# ------------------------------------------------------------------ planted mismatches: SDC

SDC_PLANTS = {
    "period": ("replace", "-period 4.0 ", "-period 4.1 "),
    "period_just_above": ("replace", "-period 4.0 ", "-period 4.000001 "),
    "period_just_below": ("replace", "-period 4.0 ", "-period 3.999999 "),
    "data_check_setup_just_above": ("append", f"set_data_check -rise_from [get_pins {I0}/{D0.clock}] -to [get_pins {I0}/{D0.inputs[0]}] -setup 0.050001"),
    "uncertainty_setup": ("append", "set_clock_uncertainty -setup 0.06 [get_clocks clk]"),
    "uncertainty_hold": ("append", "set_clock_uncertainty -hold 0.03 [get_clocks clk]"),
    "input_delay_max_one_port": ("append", "set_input_delay -max 0.81 -clock clk [get_ports {d[3]}]"),
    "input_delay_min_one_port": ("append", "set_input_delay -min 0.11 -clock clk [get_ports {rst_n}]"),
    "output_delay_max_one_port": ("append", "set_output_delay -max 0.79 -clock clk [get_ports {q[1]}]"),
    "output_delay_min_one_port": ("append", "set_output_delay -min 0.09 -clock clk [get_ports {q[2]}]"),
    "load_one_port": ("append", "set_load 0.02 [get_ports {q[0]}]"),
    "driving_cell_one_port": ("append", "set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {d[7]}]"),
    "derate_early": ("append", "set_timing_derate -early 0.96"),
    "derate_late": ("append", "set_timing_derate -late 1.04"),
    "max_transition": ("append", "set_max_transition 1.1 [current_design]"),
    "max_capacitance": ("append", "set_max_capacitance 0.19 [current_design]"),
    "max_fanout": ("append", "set_max_fanout 9 [current_design]"),
    "data_check_setup_one_pin": ("append", f"set_data_check -rise_from [get_pins {I1}/{D1.clock}] -to [get_pins {I1}/{D1.inputs[-1]}] -setup 0.06"),
    "data_check_hold_one_pin": ("append", f"set_data_check -fall_from [get_pins {I2}/{D2.clock}] -to [get_pins {I2}/{D2.inputs[0]}] -hold 0.04"),
    "multicycle_one_pin": ("append", f"set_multicycle_path -hold 0 -to [get_pins {I0}/{D0.inputs[2]}]"),
    "extra_clock": ("append", "create_clock -name vclk -period 4.0"),
    "data_check_missing": ("replace", "-fall_from $ck", "-rise_from $ck"),
    "dual_rail_instance_left_out": ("replace", f" {IM}}} {{", "} {"),
    "data_pin_left_out": ("replace", '"direction == input && is_clock == 0"',
                          f'"direction == input && is_clock == 0 && lib_pin_name != {D0.inputs[-1]}"'),
}


@pytest.mark.parametrize("name", sorted(SDC_PLANTS))
def test_planted_sdc_mismatch_fails(name, spec, ports, tmp_path):
    plant = SDC_PLANTS[name]
    text = SDC.read_text()
    if plant[0] == "replace":
        assert plant[1] in text, f"plant {name} does not apply"
        text = text.replace(plant[1], plant[2])
    else:
        text += "\n" + plant[1] + "\n"
    bad_sdc = tmp_path / "constraint.sdc"
    bad_sdc.write_text(text)
    mism = sc.compare_sdc(normalized(bad_sdc, spec, tmp_path / "run"), spec, ports, INSTANCES)
    assert mism, f"planted {name} not caught"


def test_planted_spec_mismatch_fails(spec, ports):
    parsed = sc.parse_written_sdc(need(RES / "6_final.sdc").read_text())
    for path, value in ((("clock", "period"), 4.5), (("derate", "late"), 1.06),
                        (("limits", "max_fanout"), 7), (("outputs", "load"), 0.011)):
        s2 = copy.deepcopy(spec)
        s2[path[0]][path[1]] = value
        assert sc.compare_sdc(parsed, s2, ports, INSTANCES), path


def test_unknown_sdc_line_fails():
    text = need(RES / "6_final.sdc").read_text() + "\nset_case_analysis 0 [get_ports {rst_n}]\n"
    with pytest.raises(sc.SpecError):
        sc.parse_written_sdc(text)


def test_sdc_that_sta_cannot_read_fails(spec, tmp_path):
    bad = tmp_path / "bad.sdc"
    bad.write_text(SDC.read_text().replace("create_clock", "create_clok"))
    with pytest.raises(sc.SpecError):
        sc.normalize_sdc(bad, need(RES / "6_final.v"), typ_libs(spec), tmp_path / "run")


def test_sdc_with_a_warning_fails(spec, tmp_path):
    """A constraint on a pin that does not exist: OpenSTA only warns, and that fails too."""
    bad = tmp_path / "warn.sdc"
    bad.write_text(SDC.read_text() + "\nset_load 0.01 [get_ports nokit_port]\n")
    with pytest.raises(sc.SpecError):
        sc.normalize_sdc(bad, need(RES / "6_final.v"), typ_libs(spec), tmp_path / "run")


def test_missing_sdc_fails(spec, tmp_path):
    with pytest.raises(sc.SpecError):
        sc.normalize_sdc(tmp_path / "none.sdc", need(RES / "6_final.v"), typ_libs(spec), tmp_path)


# ------------------------------------------------------------------ planted mismatches: RC

def _rc_text_with(line_pat: str, new_value: str) -> str:
    lines = (BLOCK / "setRC.tcl").read_text().splitlines()
    hits = [i for i, ln in enumerate(lines) if re.search(line_pat, ln)]
    assert len(hits) == 1, line_pat
    lines[hits[0]] = re.sub(r"-resistance \S+", f"-resistance {new_value}", lines[hits[0]])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("pat", [r"-corner slow -layer Metal3 ", r"-corner typ -via Via2 ",
                                 r"-corner slow -signal ", r"-corner typ -clock "])
def test_planted_rc_mismatch_one_corner_fails(pat, spec):
    parsed = sc.parse_rc_tcl(_rc_text_with(pat, "9.99E-03"))
    bad = sc.compare_rc(parsed, spec)
    corner = pat.split()[1]
    assert bad and all(b.startswith(f"corner {corner}:") for b in bad), bad


def test_planted_rc_line_missing_fails(spec):
    lines = [ln for ln in (BLOCK / "setRC.tcl").read_text().splitlines()
             if "-corner typ -layer Metal5 " not in ln]
    assert sc.compare_rc(sc.parse_rc_tcl("\n".join(lines)), spec)


def test_planted_platform_rc_mismatch_fails(spec):
    """A spec value that the RC file copies but the platform does not have is caught."""
    rc = sc.parse_rc_tcl((BLOCK / "setRC.tcl").read_text())
    plat_text = (flow_home() / "platforms" / "ihp-sg13g2" / "setRC.tcl").read_text()
    plat_text = plat_text.replace("-layer Metal4 -resistance 6.31424E-04", "-layer Metal4 -resistance 6.31425E-04")
    assert "6.31425E-04" in plat_text
    assert sc.compare_rc(rc, spec, sc.parse_rc_tcl(plat_text))


def test_unknown_rc_line_fails():
    with pytest.raises(sc.SpecError):
        sc.parse_rc_tcl((BLOCK / "setRC.tcl").read_text() + "\nset_layer_rc -layer Metal1 -res 1\n")


# ------------------------------------------------------------------ planted: config, corners

def test_planted_config_mismatch_fails(spec):
    text = (BLOCK / "config.mk").read_text()
    for old, new in (("DIE_AREA  = 0 0 150 150", "DIE_AREA  = 0 0 150 160"),
                     ("CORE_AREA = 25 25 125 125", "CORE_AREA = 25 25 125 120"),
                     ("CORNERS = typ slow", "CORNERS = slow typ")):
        assert old in text
        assert sc.compare_config(sc.parse_config_mk(text.replace(old, new)), spec), old


def test_planted_corner_liberty_swap_fails(spec):
    logs = {p.name: p.read_text() for p in sorted(need(LOGS).glob("*.log"))}
    libs, rc = sc.flow_liberty_and_rc(logs)
    swapped = {"typ": libs.get("slow", set()), "slow": libs.get("typ", set())}
    assert sc.compare_flow_logs(swapped, rc, spec, BLOCK / "setRC.tcl")
    # our Liberty of one corner replaced by the other corner's file
    one = copy.deepcopy(libs)
    one["slow"] = (one["slow"] - {"idom_slow_1p08V_125C.lib"}) | {"idom_typ_1p20V_25C.lib"}
    assert sc.compare_flow_logs(one, rc, spec, BLOCK / "setRC.tcl")
    assert sc.compare_flow_logs(libs, {"/elsewhere/setRC.tcl"}, spec, BLOCK / "setRC.tcl")


def test_source_instantiates_spec_domino_cells(spec):
    assert sorted(INSTANCES) == sorted(spec["domino_instances"])
    assert set(INSTANCES.values()) <= set(CELLS)


def test_domino_instances_of_every_listed_cell_found():
    """The instance finder looks for every cell of the list, and only for those."""
    text = "\n".join(f"  {c} u_planted_{k} (.x(y));" for k, c in enumerate(CELLS))
    text += "\n  nokit_cell u_other (.x(y));\n"
    assert sta.domino_instances(text) == {f"u_planted_{k}": c for k, c in enumerate(CELLS)}


# ------------------------------------------------------------------ what the flow was given

def _flow_var_args():
    gds = {c: BUILD / "gds" / f"{c}.gds" for c in ROWCELLS}
    libs = {"TYP": BUILD / "lib" / "idom_typ_1p20V_25C.lib",
            "SLOW": BUILD / "lib" / "idom_slow_1p08V_125C.lib"}
    return gds, BUILD / "lef" / "idom.lef", libs


def test_flow_given_every_cell():
    """DONT_USE_CELLS holds every row cell of cells/list.txt (domino and sequential);
    ADDITIONAL_GDS every such cell's GDS; ADDITIONAL_LEFS / _TYP_LIBS / _SLOW_LIBS the
    library's LEF and Liberty files."""
    fv = sc.parse_flow_vars(need(FLOW_VARS).read_text())
    gds, lef, libs = _flow_var_args()
    assert cell_names(kinds=SEQ_KINDS), "the library has no sequential cell"
    assert sc.compare_flow_vars(fv, ROWCELLS, gds, lef, libs) == []


@pytest.mark.parametrize("drop", ["DONT_USE_CELLS", "ADDITIONAL_GDS", "ADDITIONAL_LEFS",
                                  "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS"])
def test_flow_vars_missing_a_cell_fail(drop):
    """One library entry taken out of one variable (a cell, its GDS, the LEF, a Liberty), or a
    variable not recorded at all: caught."""
    fv = sc.parse_flow_vars(need(FLOW_VARS).read_text())
    gds, lef, libs = _flow_var_args()
    want = {"DONT_USE_CELLS": ROWCELLS[-1], "ADDITIONAL_GDS": str(gds[ROWCELLS[-1]]),
            "ADDITIONAL_LEFS": str(lef), "ADDITIONAL_TYP_LIBS": str(libs["TYP"]),
            "ADDITIONAL_SLOW_LIBS": str(libs["SLOW"])}[drop]
    cut = dict(fv)
    cut[drop] = [w for w in fv[drop] if w != want and Path(w).resolve() != Path(want).resolve()]
    assert cut[drop] != fv[drop], drop
    assert sc.compare_flow_vars(cut, ROWCELLS, gds, lef, libs), drop
    gone = {k: v for k, v in fv.items() if k != drop}
    assert sc.compare_flow_vars(gone, ROWCELLS, gds, lef, libs), drop


def test_flow_vars_garbled_fail():
    text = need(FLOW_VARS).read_text()
    with pytest.raises(sc.SpecError):
        sc.parse_flow_vars(text + "not a variable line\n")
    with pytest.raises(sc.SpecError):
        sc.parse_flow_vars(text + text.splitlines()[0] + "\n")


def test_a_cell_not_in_the_flow_is_seen():
    """A library of one more cell than the flow was given fails (list grown, flow not rerun)."""
    fv = sc.parse_flow_vars(need(FLOW_VARS).read_text())
    gds, lef, libs = _flow_var_args()
    more = ROWCELLS + ["nokit_cell"]
    gds = {**gds, "nokit_cell": BUILD / "gds" / "nokit_cell.gds"}
    bad = sc.compare_flow_vars(fv, more, gds, lef, libs)
    assert any("nokit_cell" in b for b in bad) and len(bad) == 2, bad
