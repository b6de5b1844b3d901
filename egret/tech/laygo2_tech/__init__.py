"""laygo2 technology of the egret row: grids and the nfet/pfet templates.

laygo2 works in integer database units; ours are nanometres (1 um = 1000).
"""
import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.database import TemplateLibrary
from laygo2.object.template import UserDefinedTemplate

from egret.tech import row, rules as r

UNIT = 1000
GRID = 0.005              # um, the kit's manufacturing grid


def nm(um):
    return int(round(um * UNIT))


def load_grids():
    """Placement on sites, and the li1 pin grid the router sees."""
    site = PlacementGrid(
        name="site",
        vgrid=OneDimGrid(name="site_x", scope=[0, nm(row.SITE_W)], elements=[0]),
        hgrid=OneDimGrid(name="site_y", scope=[0, nm(row.HEIGHT)], elements=[0]))
    pin = PlacementGrid(
        name="li1_pin",
        vgrid=OneDimGrid(name="pin_x", scope=[0, nm(row.GRID_X[1])], elements=[nm(row.GRID_X[0])]),
        hgrid=OneDimGrid(name="pin_y", scope=[0, nm(row.GRID_Y[1])], elements=[nm(row.GRID_Y[0])]))
    # poly lines of the row generator: any x on the manufacturing grid
    poly = PlacementGrid(
        name="poly",
        vgrid=OneDimGrid(name="poly_x", scope=[0, nm(GRID)], elements=[0]),
        hgrid=OneDimGrid(name="poly_y", scope=[0, nm(row.HEIGHT)], elements=[0]))
    return {"site": site, "li1_pin": pin, "poly": poly}


def _rect(layer, x0, y0, x1, y1, net=None):
    return Rect(xy=[[nm(x0), nm(y0)], [nm(x1), nm(y1)]], layer=[layer, "drawing"], netname=net)


def contacts(y0, y1):
    """Bottom edges of the licons that fit a diffusion span [y0, y1] (licon.5c end margin)."""
    span = y1 - y0 - 2 * r.LICON_DIFF_ENC_DIR
    n = max(1, int((span + r.LICON_SPACE) / (r.LICON + r.LICON_SPACE) + 1e-9))
    used = n * r.LICON + (n - 1) * r.LICON_SPACE
    first = round((y0 + y1 - used) / 2 / 0.005) * 0.005
    return [round(first + k * (r.LICON + r.LICON_SPACE), 3) for k in range(n)]


def _gate_shapes(p):
    """The channel of one device in a shared strip: diffusion under its gate, origin at the
    gate's left edge (the row generator draws the strip, its licons and the poly line)."""
    y0, y1 = p["y"], p["y"] + p["w"]
    return {"diff": _rect("diff", 0, y0, r.POLY_WIDTH, y1),
            "S": _rect("diff", -r.LICON_GATE_SPACE, y0, 0, y1),
            "D": _rect("diff", r.POLY_WIDTH, y0, r.POLY_WIDTH + r.LICON_GATE_SPACE, y1)}


def _mos_shapes(p):
    """One gate with contacted source (left) and drain (right); origin at the source licon's left edge.

    p: w (um), gate_y0 / gate_y1 (um, poly span, absolute in the cell); with `gate`, only
    the channel (_gate_shapes).
    """
    if p.get("gate"):
        return {"diff": _gate_shapes(p)["diff"]}
    lc, g = r.LICON, r.POLY_WIDTH
    gx0 = lc + r.LICON_GATE_SPACE
    dx0 = gx0 + g + r.LICON_GATE_SPACE
    y0, y1 = p["y"], p["y"] + p["w"]
    e = {
        "diff": _rect("diff", -r.LICON_DIFF_ENC, y0, dx0 + lc + r.LICON_DIFF_ENC, y1),
        "gate": _rect("poly", gx0, p["gate_y0"], gx0 + g, p["gate_y1"]),
    }
    for k, cy in enumerate(contacts(y0, y1)):
        e[f"cs{k}"] = _rect("licon1", 0, cy, lc, cy + lc)
        e[f"cd{k}"] = _rect("licon1", dx0, cy, dx0 + lc, cy + lc)
    return e


def _mos_pins(p):
    if p.get("gate"):
        e = _gate_shapes(p)
        return {"S": e["S"], "G": e["diff"], "D": e["D"]}
    e = _mos_shapes(p)
    return {"S": e["cs0"], "G": e["gate"], "D": e["cd0"]}


def _mos_bbox(p):
    e = _mos_shapes(p)["diff"]
    return e.xy


def _mos_template(kind):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return VirtualInstance(
            name=name, libname="egret", cellname=kind, xy=np.array([0, 0]),
            native_elements=_mos_shapes(params), unit_size=_mos_bbox(params)[1],
            pins={k: Pin(xy=v.xy, layer=["licon1", "pin"], netname=k) for k, v in _mos_pins(params).items()},
            transform=transform, params=params)
    return UserDefinedTemplate(name=kind, bbox_func=_mos_bbox, pins_func=_mos_pins, generate_func=generate)


def load_templates():
    """nfet (sky130_fd_pr__nfet_01v8, special_nfet_01v8 below 0.42 um) and pfet_01v8."""
    lib = TemplateLibrary(name="egret_templates")
    for kind in ("nfet", "pfet"):
        lib.append(_mos_template(kind))
    return lib
