"""Pin access as a router sees the LEF: can each signal pin take a via on the li1 grid?

A router lands an mcon (ct.1, 0.17) centred on a li1 grid point (x 0.23+0.46k, y 0.17+0.34k)
inside the pin's li1, with a met1 pad around it: the mcon plus met1's enclosure, 0.06 on
the long axis (met1.5) and 0.03 on the other (ct.4), long in x or in y.  The pad must keep
met1.2 (0.14) from every met1 of the cell that is not this pin: its OBS and the rails.  A
site is open when it fits in one orientation at least; a pin is reachable when it has an
open site (issue 18 asks the same of every cell)."""
import math

import gdstk

from egret.tech import row, rules as r
from egret.views.lef import lef_obs, lef_pins, nm

H = nm(r.MCON / 2)
PADS = {"x": (H + nm(r.MET1_MCON_ENC_DIR), H + nm(r.MET1_MCON_ENC)),
        "y": (H + nm(r.MET1_MCON_ENC), H + nm(r.MET1_MCON_ENC_DIR))}
SPACE = nm(r.MET1_SPACE)


def obstacles(text, pin):
    """met1 rectangles (nm) that are not `pin`'s: OBS and every other pin's."""
    out = [rc for layer, rc in lef_obs(text) if layer == "met1"]
    for p, rects in lef_pins(text).items():
        out += [rc for layer, rc in rects if layer == "met1" and p != pin]
    return out


def gap(a, b):
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def inside(point, half, rects):
    """Does the square of half side `half` at `point` lie in the union of `rects`?"""
    x, y = point
    sq = gdstk.rectangle((x - half, y - half), (x + half, y + half))
    union = [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in rects]
    left = gdstk.boolean(sq, union, "not")
    return not left


def grid(rects):
    (ox, px), (oy, py) = [tuple(nm(v) for v in g) for g in (row.GRID_X, row.GRID_Y)]
    x0, y0 = min(rc[0] for rc in rects), min(rc[1] for rc in rects)
    x1, y1 = max(rc[2] for rc in rects), max(rc[3] for rc in rects)
    return [(x, y) for x in range(ox + max(0, -(-(x0 - ox) // px)) * px, x1 + 1, px)
            for y in range(oy + max(0, -(-(y0 - oy) // py)) * py, y1 + 1, py)]


def sites(text, pin):
    """[(x nm, y nm, [open orientations])] of every grid site whose mcon lies in the pin."""
    li = [rc for layer, rc in lef_pins(text).get(pin, []) if layer == "li1"]
    if not li:
        return []
    obs = obstacles(text, pin)
    out = []
    for x, y in grid(li):
        if not inside((x, y), H, li):
            continue
        ok = [k for k, (hx, hy) in PADS.items()
              if all(gap((x - hx, y - hy, x + hx, y + hy), o) >= SPACE for o in obs)]
        out.append((x, y, ok))
    return out


def blocked(text, spec):
    """Signal pins of `spec` with no open site."""
    return [p for p in (*spec.inputs, *spec.outputs) if not any(ok for *_, ok in sites(text, p))]
