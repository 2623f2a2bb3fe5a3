"""Process / voltage / temperature corners of the library."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str       # Liberty corner name, e.g. typ_1p20V_25C
    section: str    # section of cornerMOSlv.lib
    vdd: float      # V
    temp: float     # C


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    "fast_1p32V_m40C": Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
    # leakage table only (not a Liberty corner): typical process and supply at 125 C
    "tt_1p20V_125C": Corner("tt_1p20V_125C", "mos_tt", 1.20, 125.0),
}



def get(name: str) -> Corner:
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}; known: {sorted(CORNERS)}")
    return CORNERS[name]
