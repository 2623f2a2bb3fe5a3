"""rules.py reads the deck's own rule files; PCell geometry follows a widened rule."""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path

import pytest

from pdk.rules import RuleError, Rules, deck_paths

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"


def copy_deck(tmp: Path) -> Path:
    """Copy the files rules.py reads, keeping the deck's relative paths."""
    for p in deck_paths(KLAYOUT).values():
        dst = tmp / p.relative_to(KLAYOUT)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(p, dst)
    return tmp


def edit_rule(deck: Path, key: str, name: str, value) -> None:
    p = deck_paths(deck)[key]
    d = json.loads(p.read_text())
    if value is None:
        del d["drc_rules"][name]
    else:
        d["drc_rules"][name] = value
    p.write_text(json.dumps(d))


def test_values_are_the_decks():
    r = Rules()
    # values the kit's deck checks (kit-facts: Gat_a 0.13, Act_b 0.21, Cnt_a 0.16, M1_b 0.18)
    assert (r["Gat_a"], r["Act_b"], r["Cnt_a"], r["M1_b"]) == (0.13, 0.21, 0.16, 0.18)
    assert r.dbu("M1_b") == 180
    assert r.kit_layer("Metal1", "pin") == (8, 2)
    assert r.kit_layer("Metal1", "text") == (8, 25)


def test_missing_rule_is_an_error_naming_it(tmp_path):
    deck = copy_deck(tmp_path)
    edit_rule(deck, "tech_json", "Gat_b", None)
    edit_rule(deck, "default_json", "Gat_b", None)
    r = Rules(deck)
    with pytest.raises(RuleError, match="Gat_b"):
        r["Gat_b"]


def test_unknown_rule_name_is_an_error():
    with pytest.raises(RuleError, match="Gat_zz"):
        Rules()["Gat_zz"]


def test_missing_deck_file_is_an_error(tmp_path):
    deck = copy_deck(tmp_path)
    deck_paths(deck)["default_json"].unlink()
    with pytest.raises(RuleError, match="default_json"):
        Rules(deck)


def test_garbled_rule_value_is_an_error(tmp_path):
    deck = copy_deck(tmp_path)
    edit_rule(deck, "default_json", "Gat_b", "abc")
    with pytest.raises(RuleError, match="Gat_b"):
        Rules(deck)["Gat_b"]


def test_merge_order_is_the_decks(tmp_path):
    # the deck runs tech_rules.merge(default_rules): the default file's value wins
    deck = copy_deck(tmp_path)
    edit_rule(deck, "tech_json", "Gat_b", 0.5)
    assert Rules(deck)["Gat_b"] == 0.18
    edit_rule(deck, "default_json", "Gat_b", 0.5)
    assert Rules(deck)["Gat_b"] == 0.5


def _ao32(deck=None):
    # the library cell's network drawn by the domino cell generator under the (possibly edited)
    # rules, at the fixed sizes of the hand-composed layout (one output finger, every NMOS
    # 0.64 um, every PMOS 1.00 um), so that a resized library cell moves none of these cases
    import dataclasses
    from cells.describe import load
    from pcells.domino import domino_shapes
    from pdk.template import template
    from tests.conftest import CELL
    r = Rules(deck) if deck else Rules()
    c = dataclasses.replace(load(CELL), sizes={"L": 0.13, "Wn": 0.64, "Wp": 1.00, "Wk": 0.30,
                                               "Lk": 0.50})
    s, w = domino_shapes(c, r, template(r))
    return s, w


def _poly_xs(s):
    # left x of the gates over the NMOS band (poly boxes starting below the NMOS Activ)
    return sorted({b[0] for b in s.boxes[("GatPoly", "drawing")] if b[1] < 480})


@pytest.mark.parametrize("rule,delta", [("Gat_b", 0.05), ("Cnt_f", 0.02), ("Cnt_d", 0.02)])
def test_geometry_follows_a_widened_rule(tmp_path, rule, delta):
    base_s, base_w = _ao32()
    deck = copy_deck(tmp_path)
    r0 = Rules()
    edit_rule(deck, "default_json", rule, round(r0[rule] + delta, 3))
    s, w = _ao32(deck)
    xs0, xs1 = _poly_xs(base_s), _poly_xs(s)
    assert len(xs0) == len(xs1) == 7
    span0, span1 = xs0[-1] - xs0[0], xs1[-1] - xs1[0]
    assert span1 > span0, f"widening {rule} did not move the gates ({span0} -> {span1})"


def test_widened_rule_that_the_sizes_cannot_follow_is_an_error(tmp_path):
    # Metal1 space 0.21: the 0.64 um NMOS no longer holds the F wire and the X contact
    from pcells.geometry import ParamError
    deck = copy_deck(tmp_path)
    edit_rule(deck, "default_json", "M1_b", 0.21)
    with pytest.raises(ParamError, match="M1.b"):
        _ao32(deck)
