"""SG13G2 rule table, read from the files that the kit's KLayout DRC deck itself loads.

The deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc, get_drc_values) reads two JSON files:
the tech file ($drc_json, default ../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json) and the
default file (rule_decks/sg13g2_tech_default.json), and merges them as
``tech_rules.merge(default_rules)``: where both hold a key, the default file's value wins.
This module does the same merge, so a value here is the value the deck checks against.

Layer numbers come from the deck's rule_decks/layers_def.drc (``name = get_polygons(L, D)``).

Every PCell of this project takes its geometry from this table only. A missing rule or layer is
an error that names it. Values are in micrometres; ``dbu()`` converts to database units (1 nm).
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

DBU_UM = 0.001  # database unit of every layout we write (1 nm); the kit's grid is 5 nm


class RuleError(KeyError):
    """A rule or layer that the design needs is not in the deck's files."""

    def __str__(self) -> str:  # KeyError quotes its message; keep it readable
        return str(self.args[0])


def _klayout_tech_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set: cannot find the kit's DRC deck")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"


def deck_paths(deck_dir: str | os.PathLike | None = None) -> dict[str, Path]:
    """Paths of the files the deck loads. ``deck_dir`` is a copy of libs.tech/klayout (tests)."""
    base = Path(deck_dir) if deck_dir else _klayout_tech_dir()
    return {
        "tech_json": base / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
        "default_json": base / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
        "layers_def": base / "tech" / "drc" / "rule_decks" / "layers_def.drc",
        "layer_props": base / "tech" / "sg13g2.lyp",
    }


_LYP_RE = re.compile(r"<name>([\w$]+)\.(\w+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>")
_LAYER_RE = re.compile(r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)


class Rules:
    """The merged rule table and the layer map of the kit's DRC deck."""

    def __init__(self, deck_dir: str | os.PathLike | None = None):
        self.paths = deck_paths(deck_dir)
        for key, p in self.paths.items():
            if not p.is_file():
                raise RuleError(f"deck file missing ({key}): {p}")
        tech = json.loads(self.paths["tech_json"].read_text()).get("drc_rules")
        default = json.loads(self.paths["default_json"].read_text()).get("drc_rules")
        if not isinstance(tech, dict) or not isinstance(default, dict):
            raise RuleError("deck JSON has no 'drc_rules' table")
        merged = dict(tech)
        merged.update(default)  # Ruby's tech.merge(default): default wins, as in the deck
        self._rules = merged
        self._layers = {m.group(1): (int(m.group(2)), int(m.group(3)))
                        for m in _LAYER_RE.finditer(self.paths["layers_def"].read_text())}
        if not self._layers:
            raise RuleError(f"no layer definitions parsed from {self.paths['layers_def']}")
        self._kit_layers = {(m.group(1), m.group(2)): (int(m.group(3)), int(m.group(4)))
                            for m in _LYP_RE.finditer(self.paths["layer_props"].read_text())}
        if not self._kit_layers:
            raise RuleError(f"no layers parsed from {self.paths['layer_props']}")

    # -- rules -------------------------------------------------------------------------------
    def __getitem__(self, name: str) -> float:
        return self.um(name)

    def um(self, name: str) -> float:
        if name not in self._rules:
            raise RuleError(f"rule {name} is not in the deck's rule files "
                            f"({self.paths['tech_json'].name}, {self.paths['default_json'].name})")
        v = self._rules[name]
        try:
            return float(v)
        except (TypeError, ValueError):
            raise RuleError(f"rule {name} has a non-numeric value {v!r}") from None

    def dbu(self, name: str) -> int:
        """Rule value in database units (nm), rounded up to the 5 nm manufacturing grid."""
        return snap_up(round(self.um(name) / DBU_UM))

    def names(self) -> list[str]:
        return sorted(self._rules)

    # -- layers ------------------------------------------------------------------------------
    def layer(self, name: str) -> tuple[int, int]:
        """GDS (layer, datatype) of a deck layer name such as 'activ_drw' or 'metal1_pin'."""
        if name not in self._layers:
            raise RuleError(f"layer {name} is not defined in {self.paths['layers_def']}")
        return self._layers[name]

    def kit_layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        """GDS (layer, datatype) of a kit layer by its kit name, e.g. ('Metal1', 'pin').

        Read from the kit's layer properties (sg13g2.lyp). Where the DRC deck defines the same
        layer (``<name>_drw`` / ``_pin``), both must agree, or this is an error.
        """
        key = (name, purpose)
        if key not in self._kit_layers:
            raise RuleError(f"layer {name}.{purpose} is not in {self.paths['layer_props']}")
        ld = self._kit_layers[key]
        deck_name = f"{name.lower()}_{ {'drawing': 'drw', 'pin': 'pin'}.get(purpose, purpose)}"
        if deck_name in self._layers and self._layers[deck_name] != ld:
            raise RuleError(f"layer {name}.{purpose}: {ld} in the layer properties but "
                            f"{self._layers[deck_name]} in the DRC deck")
        return ld


GRID_NM = 5  # manufacturing grid of the kit (tech LEF MANUFACTURINGGRID 0.005)


def snap_up(v_nm: int) -> int:
    return -(-int(v_nm) // GRID_NM) * GRID_NM


_default: Rules | None = None


def default_rules() -> Rules:
    """The table read from the kit under $PDK_ROOT (tests read copies with Rules(deck_dir))."""
    global _default
    if _default is None:
        _default = Rules()
    return _default
