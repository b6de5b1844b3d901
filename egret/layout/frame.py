"""What every cell of the row carries: rails, their contacts, boundary, standardc, wells."""
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from egret.tech import row, rules as r
from egret.tech.laygo2_tech import nm


def rect(dsn, layer, x0, y0, x1, y1):
    dsn.append(Rect(xy=[[nm(x0), nm(y0)], [nm(x1), nm(y1)]], layer=[layer, "drawing"]))


def pin(dsn, layer, net, x0, y0, x1, y1, drawn=True):
    """A pin is its drawn shape plus the pin-purpose shape and label that LVS and LEF read."""
    if drawn:
        rect(dsn, layer, x0, y0, x1, y1)
    dsn.append(Pin(xy=[[nm(x0), nm(y0)], [nm(x1), nm(y1)]], layer=[layer, "pin"],
                   netname=net, name=net))


def new(name, width):
    """A cell with both rails; VGND at y=0, VPWR at y=HEIGHT."""
    dsn = Design(name=name, libname="egret_sc")
    h = row.HEIGHT
    for layer in ("prBoundary", "areaid_sc"):
        rect(dsn, layer, 0, 0, width, h)
    for net, y in (("VGND", 0.0), ("VPWR", h)):
        rect(dsn, "li1", 0, y - row.LI_RAIL_W / 2, width, y + row.LI_RAIL_W / 2)
        rect(dsn, "met1", 0, y - row.RAIL_W / 2, width, y + row.RAIL_W / 2)
        pin(dsn, "met1", net, 0, y - row.RAIL_W / 2, width, y + row.RAIL_W / 2)
        for k in range(round(width / row.RAIL_MCON_PITCH)):
            x = row.GRID_X[0] + k * row.RAIL_MCON_PITCH
            rect(dsn, "mcon", x - r.MCON / 2, y - r.MCON / 2, x + r.MCON / 2, y + r.MCON / 2)
    return dsn


def wells(dsn, width, split=row.SPLIT):
    """Logic cells: nsdm below and psdm above the one well edge, n-well above it."""
    b, e, h = row.IMP_BAND, split.well_edge, row.HEIGHT
    rect(dsn, "nsdm", 0, -b, width, e)
    rect(dsn, "psdm", 0, e, width, h + b)
    rect(dsn, "nwell", 0, e, width, h + b)
    bodies(dsn, width, split)


def bodies(dsn, width, split=row.SPLIT):
    """Names the n-well VPB and the substrate VNB, as hd's body pins."""
    e, h = split.well_edge, row.HEIGHT
    pin(dsn, "nwell", "VPB", 0, e, width, h, drawn=False)
    pin(dsn, "pwell", "VNB", 0, 0, width, e, drawn=False)
