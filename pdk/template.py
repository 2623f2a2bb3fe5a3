"""The slice template of Inlet-Domino, in numbers (nm unless said otherwise).

Four numbers are the template's own choice (they make our cells share rows with the kit's
standard cells: the kit's CoreSite is 0.48 x 3.78 um, its rails are 0.44 um Metal1 centred on
the row edges, its NWell starts 1.75 um above the row's bottom edge and its pSD reaches 0.07 um
past the cell's left and right edges). Every other number is derived here from the rule table
(pdk/rules.py), so a changed rule moves the template with it.
"""
from __future__ import annotations

from dataclasses import dataclass

from pdk.rules import Rules, default_rules

# -- the template's own numbers ---------------------------------------------------------------
M1_TRACK = 420             # Metal1 routing pitch of the kit's tech LEF
HEIGHT = 9 * M1_TRACK      # 3780: one kit row
SITE = 480                 # width unit (kit CoreSite, Metal2 pitch)
RAIL_W = 440               # Metal1 rail width, centred on the bottom (VSS) and top (VDD) edge
NWELL_BOTTOM = 1750        # NWell lower edge, as the kit's cells draw it
PSD_X_EXT = 70             # pSD reaches this far past the left and right cell edges
# names of the two rails (Metal1 labels of every row cell, as the kit names its rails); every
# cell description names these as its supplies
POWER = "VDD"
GROUND = "VSS"
# names of the two body nets of a slice (the slice form of a cell has no taps: its PMOS bodies
# are the NWell, its NMOS bodies the substrate, reached through the end-caps' ntap1 and ptap1
# devices); every slice-form schematic and the end-cap's description name these as ports
NWELL_BODY = "VPB"
SUB_BODY = "VNB"


@dataclass(frozen=True)
class Template:
    """All template numbers for one rule table."""
    height: int
    site: int
    rail_w: int
    tap_h: int                 # tap Activ height (one contact plus its Activ enclosure)
    tap_cont_pitch: int        # one tap contact per site
    ptap_psd: tuple[int, int]  # pSD y range around the VSS tap
    nwell_y: tuple[int, int]   # NWell y range
    nwell_x_ext: int           # NWell reach past the left/right cell edges
    pmos_psd_y: tuple[int, int]
    psd_x_ext: int
    nmos_band: tuple[int, int]  # y range allowed for NMOS Activ (gate regions)
    pmos_band: tuple[int, int]  # y range allowed for PMOS Activ
    edge_margin: dict          # least distance of a shape on a layer from the left/right edges
    nwell_space_other: int     # least space between NWells of different nets (rule NW.b1)

    def kit_row_gap(self, side: str) -> int:
        """Least distance (nm, whole rows) between the row edges of a slice row and a kit row
        that face each other at ``side`` ('power' or 'ground'), so that the slice row's NWell
        (whose n-taps are ntap1 devices, a net of its own) stays apart from the kit row's by
        at least NW.b1. Two rows that face at their power edges each reach
        nwell_y1 - height past it; at their ground edges each NWell ends nwell_y0 above it.
        0 means the two rows may share that rail."""
        if side == "power":
            need = self.nwell_space_other + 2 * (self.nwell_y[1] - self.height)
        elif side == "ground":
            need = self.nwell_space_other - 2 * self.nwell_y[0]
        else:
            raise ValueError(f"side {side!r} is not 'power' or 'ground'")
        if need <= 0:
            return 0
        return -(-need // self.height) * self.height

    def kit_end_gap(self) -> int:
        """Least distance (nm, whole sites) between the end of a slice row (its end-cap's
        edge) and a kit cell in the same row, so that their NWells, each reaching nwell_x_ext
        past its cell's edge, stay NW.b1 apart."""
        need = self.nwell_space_other + 2 * self.nwell_x_ext
        return -(-need // self.site) * self.site

    def check_width(self, width: int, what: str = "width") -> None:
        if width <= 0 or width % self.site:
            raise ValueError(f"{what} {width / 1000:.3f} um is not a positive multiple of the "
                             f"site width {self.site / 1000:.2f} um")


def template(r: Rules | None = None) -> Template:
    r = r or default_rules()
    tap_h = r.dbu("Cnt_a") + 2 * r.dbu("Cnt_c")            # 300
    ptap_psd = (-(tap_h // 2 + r.dbu("pSD_c1")), tap_h // 2 + r.dbu("pSD_c1"))
    ntap_bot = HEIGHT - tap_h // 2
    nwell_top = HEIGHT + tap_h // 2 + r.dbu("NW_e")         # NWell encloses the n-tap
    pmos_psd_bot = NWELL_BOTTOM + r.dbu("NW_c") - r.dbu("pSD_i")
    pmos_psd_top = ntap_bot - r.dbu("pSD_d1")
    nmos_lo = ptap_psd[1] + r.dbu("pSD_j")                  # pSD space to NFET gate
    nmos_hi = NWELL_BOTTOM - r.dbu("NW_d")                  # NWell space to N+Activ
    pmos_lo = max(NWELL_BOTTOM + r.dbu("NW_c"), pmos_psd_bot + r.dbu("pSD_i"))
    # PMOS Activ: Act.b below the n-tap, inside the pSD by pSD.c, and its gates (which reach
    # the Activ edge) inside the pSD by pSD.i
    pmos_hi = min(ntap_bot - r.dbu("Act_b"), pmos_psd_top - r.dbu("pSD_c"),
                  pmos_psd_top - r.dbu("pSD_i"))
    half = lambda rule: -(-r.dbu(rule) // 2)  # noqa: E731  half a spacing, rounded up
    return Template(
        height=HEIGHT, site=SITE, rail_w=RAIL_W, tap_h=tap_h, tap_cont_pitch=SITE,
        ptap_psd=ptap_psd, nwell_y=(NWELL_BOTTOM, nwell_top), nwell_x_ext=r.dbu("NW_e"),
        pmos_psd_y=(pmos_psd_bot, pmos_psd_top), psd_x_ext=PSD_X_EXT,
        nmos_band=(nmos_lo, nmos_hi), pmos_band=(pmos_lo, pmos_hi),
        edge_margin={"Activ": max(half("Act_b"), r.dbu("pSD_c") - PSD_X_EXT),
                     "GatPoly": half("Gat_b"),
                     "Metal1": half("M1_b"), "Cont": half("Cnt_b")},
        nwell_space_other=r.dbu("NW_b1"),
    )
