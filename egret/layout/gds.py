"""GDS export of a laygo2 Design with gdstk.

laygo2 0.6.9's own GDS export needs gdspy, writes geometry 1000x too large and
drops instance transforms, so the project writes GDS here instead.
"""
from datetime import datetime

import gdstk

from egret.tech import layers as L
from egret.tech.laygo2_tech import UNIT

LAYER = {
    "nwell": L.NWELL, "diff": L.DIFF, "tap": L.TAP, "nsdm": L.NSDM, "psdm": L.PSDM,
    "poly": L.POLY, "licon1": L.LICON, "npc": L.NPC, "li1": L.LI1, "mcon": L.MCON,
    "met1": L.MET1, "areaid_sc": L.STDCELL, "prBoundary": L.BOUNDARY,
}
PIN = {"li1": (L.LI1_PIN, L.LI1_LABEL), "met1": (L.MET1_PIN, L.MET1_LABEL),
       "nwell": (L.NWELL_PIN, L.NWELL_LABEL), "pwell": (L.PWELL_PIN, L.SUB_LABEL)}
# gdstk stamps the write time into every file; a fixed stamp makes two builds byte-identical.
STAMP = datetime(2000, 1, 1)


def _box(xy, off=(0, 0)):
    (x0, y0), (x1, y1) = xy
    return (off[0] + x0) / UNIT, (off[1] + y0) / UNIT, (off[0] + x1) / UNIT, (off[1] + y1) / UNIT


def _rect(cell, layer, box):
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def to_cell(dsn):
    cell = gdstk.Cell(dsn.name)
    for rect in dsn.rects.values():
        _rect(cell, LAYER[rect.layer[0]], _box(rect.xy))
    for vi in dsn.virtual_instances.values():
        assert vi.transform == "R0", "only unrotated device instances are exported"
        for e in vi.native_elements.values():
            _rect(cell, LAYER[e.layer[0]], _box(e.xy, vi.xy))
    for pin in dsn.pins.values():
        shape, text = PIN[pin.layer[0]]
        box = _box(pin.xy)
        _rect(cell, shape, box)
        _label(cell, text, pin.netname, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return cell


def write(dsn, path, stamp=STAMP):
    save(to_cell(dsn), path, stamp)


def save(cell, path, stamp=STAMP):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path), timestamp=stamp)
