"""The end-cap of a slice row: the row's ntap1 and ptap1 devices, as the kit's LVS deck
extracts them.

Drawn from the rule table and the slice template only (pcells.geometry.frame: Metal1 rails,
the kit-style tap strips under both rails, NWell and PMOS pSD with the template's edges,
prBoundary), plus the two markers the kit's LVS deck (rule_decks/general_derivations.lvs,
tap_derivations.lvs, as read) turns taps into devices with:

  * ntap1: a text ``well`` on the TEXT layer inside the NWell. The deck makes the whole merged
    NWell that the text touches the ntap1 marker, and every n-tap Activ in it an ntap1 device
    (terminals TIE, the tap's contact net, and WELL, the NWell body). In a slice row the NWell
    of the end-caps and of every slice between them is one shape, so both end-caps' n-taps
    are ntap1 devices and the slices' PMOS bodies are the WELL net.
  * ptap1: a Substrate shape over the p-tap Activ (as large as the tap) and a text ``sub!``
    on the TEXT layer touching it. The p-tap under it becomes a ptap1 device (TIE, the tap's
    contact net, and WELL, the substrate body).

The end-cap has no logic; its width is the description's number of sites (one tap contact a
site). Its left and right edges are the template's (NWell and pSD reach the same distance
past them as in every slice), so it abuts a slice on either side, flipped or not.
"""
from __future__ import annotations

from pcells.geometry import SUBSTRATE, TEXT, ParamError, Shapes, frame
from pdk.rules import Rules, default_rules
from pdk.template import Template, template

# the kit LVS deck's marker texts (matched case-insensitively by the deck)
NTAP1_TEXT = "well"
PTAP1_TEXT = "sub!"


def endcap_shapes(c, r: Rules | None = None, t: Template | None = None) -> tuple[Shapes, int]:
    """Shapes and width (nm) of the end-cap described by ``c`` (a cells.describe.EndCap)."""
    r = r or default_rules()
    t = t or template(r)
    n = getattr(c, "width_sites", None)
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        raise ParamError(f"end-cap width {n!r} is not a positive number of sites")
    width = n * t.site
    s = frame(r, t, width)
    h = t.tap_h
    # ptap1: Substrate exactly over the p-tap Activ, its text at the tap's centre
    s.add(SUBSTRATE, 0, -h // 2, width, h // 2)
    s.label(TEXT, PTAP1_TEXT, width // 2, 0)
    # ntap1: the text on the n-tap, inside the NWell
    s.label(TEXT, NTAP1_TEXT, width // 2, t.height)
    return s, width


def tap_size(c, r: Rules | None = None, t: Template | None = None) -> tuple[int, int]:
    """(width, length) in nm of each tap Activ of the end-cap: what its schematic's ntap1 and
    ptap1 lines state (w, l) and LVS compares (the deck compares area and perimeter)."""
    r = r or default_rules()
    t = t or template(r)
    return c.width_sites * t.site, t.tap_h
