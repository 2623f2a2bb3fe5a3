"""Write a Shapes fragment as a one-cell GDS with the kit's layer numbers.

The GDS is byte-identical when rebuilt: no timestamps, shapes sorted, fixed library name.
"""
from __future__ import annotations

import os

import klayout.db as db

from pdk.rules import DBU_UM, default_rules

TEXT_SIZE_NM = 200   # label height, as the kit's cells use


def to_layout(shapes, cell_name: str, r=None) -> db.Layout:
    r = r or default_rules()
    ly = db.Layout()
    ly.dbu = DBU_UM
    top = ly.create_cell(cell_name)
    for key in sorted(shapes.boxes):
        ln, dt = r.kit_layer(*key)
        li = ly.layer(ln, dt)
        region = db.Region()
        for b in shapes.boxes[key]:
            region.insert(db.Box(*b))
        if key[1] in ("drawing",):
            region.merge()
        for poly in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p))):
            top.shapes(li).insert(poly)
    for (key, text, x, y) in sorted(shapes.texts):
        ln, dt = r.kit_layer(*key)
        li = ly.layer(ln, dt)
        t = db.Text(text, db.Trans(x, y))
        t.size = TEXT_SIZE_NM
        top.shapes(li).insert(t)
    return ly


def write_gds(shapes, cell_name: str, path: str, r=None) -> None:
    ly = to_layout(shapes, cell_name, r)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = "IDOM"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp"
    ly.write(tmp, opt)
    os.replace(tmp, path)
