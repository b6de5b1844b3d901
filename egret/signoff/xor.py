"""XOR of diff, poly and met1 of one cell against every cell of sky130_fd_sc_hd, in four
orientations.

Each layout (ours turned R0, MX, MY or R180; the kit's as drawn) is moved so that the
lower-left corner of its three layers' bounding box is the origin.  The box leaves out specks
narrower than every layer's minimum width, so a speck added outside a copied cell does not
shift it.  The differing fraction of a pair is the XOR area over the union area, both summed
over the three layers: 0 for a copy, 1 for layouts that share nothing.  A cell whose
fraction against some kit cell, in some orientation, is below COPY_FRACTION counts as a copy
of it.  The comparison runs inside KLayout (`klayout -b -r xor.py`), the kit library read
once; `nearest_all()` is the Python side.
"""
import json
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Below 5% the three layers of a kit cell are 95% in place: its devices and met1 are there,
# whatever specks, straps or pins were changed, so the cell is that layout traced.  The kit
# reuses its own layouts that way: measured with this module over all 446 hd cells (each
# against every other, four orientations), 73 have another cell below 5% (dfrtn_1/dfrtp_1
# 0.008, buf_1/clkbuf_1 mirrored 0.002, o2bb2a_4/a2bb2o_4 0.018, or2_1/lpflow_inputiso1p_1 0),
# while the median cell's nearest other layout is 0.12 away.  Ours, drawn for a 2.38 um row
# against hd's 2.72, lie above 0.4.
COPY_FRACTION = 0.05
ORIENTS = ("R0", "MX", "MY", "R180")
TAG = "EGRET_XOR "


@dataclass
class Result:
    nearest: str        # kit cell with the least differing fraction
    orient: str         # orientation of our cell against it
    fraction: float     # XOR area / union area against it, summed over the layers
    layers: dict        # "65/20" -> XOR area against it, um^2
    copies: list = field(default_factory=list)   # [kit cell, orient, fraction] below COPY_FRACTION

    @property
    def copy(self):
        return self.fraction < COPY_FRACTION


def _config():
    from egret.tech import layers as L
    from egret.tech import rules as r
    # an opening by just under half the narrowest minimum width removes specks only
    speck = min(r.DIFF_WIDTH, r.POLY_WIDTH, r.MET1_WIDTH) / 2 - 0.005
    return {"layers": [L.DIFF, L.POLY, L.MET1], "speck": speck,
            "orients": ORIENTS, "copy": COPY_FRACTION}


def nearest_all(pairs):
    """[Result] for (gds, top) pairs, in their order, in one KLayout run (the kit library is
    read once)."""
    from egret import kit
    from egret.signoff.magic_drc import has_top
    for gds, top in pairs:
        has_top(gds, top)
    ours = json.dumps([[str(Path(g).resolve()), t] for g, t in pairs])
    cmd = ["klayout", "-b", "-r", str(Path(__file__).resolve()), "-rd", f"ours={ours}",
           "-rd", f"kit={kit.hd('gds/sky130_fd_sc_hd.gds')}", "-rd", f"cfg={json.dumps(_config())}"]
    p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [json.loads(x[len(TAG):]) for x in p.stdout.splitlines() if x.startswith(TAG)]
    if p.returncode or len(lines) != len(pairs):
        raise RuntimeError(f"klayout xor failed ({p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return [Result(**{k: v for k, v in d.items() if k != "top"}) for d in lines]


def nearest(gds, top):
    return nearest_all([(gds, top)])[0]


def kit_cell(name, out):
    """Copy one hd cell out of the kit library (into build/ only: it is never committed)."""
    import gdstk
    from egret import kit
    lib = gdstk.read_gds(str(kit.hd("gds/sky130_fd_sc_hd.gds")))
    cell = next(c for c in lib.cells if c.name == name)
    keep = gdstk.Library(unit=lib.unit, precision=lib.precision)
    keep.add(cell, *cell.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    keep.write_gds(str(out))
    return Path(out)


# ---- KLayout side -------------------------------------------------------------------------

def _orient(db, name):
    return {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}[name]


class Shape:
    """A cell's three layers in one orientation, aligned; areas in dbu^2."""

    def __init__(self, db, regs, speck):
        box = db.Box()
        for r in regs:
            box += r.sized(-speck).sized(speck).bbox()
        if box.empty():
            for r in regs:
                box += r.bbox()
        move = db.Trans(-box.left, -box.bottom) if not box.empty() else db.Trans()
        self.regs = [r.transformed(move) for r in regs]
        self.areas = [r.area() for r in self.regs]


def _shapes(db, layout, cell, cfg, orients):
    speck = int(round(cfg["speck"] / layout.dbu))
    regs = [db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged() for ld in cfg["layers"]]
    return {o: Shape(db, [r.transformed(_orient(db, o)) for r in regs], speck) for o in orients}


def _library(db, path, cfg):
    b = db.Layout()
    b.read(path)
    return b, [(c.name, _shapes(db, b, c, cfg, ("R0",))["R0"]) for c in b.each_cell()]


def _bound(a, b):
    """Least fraction the areas allow: XOR >= |a - b| per layer, union = (a + b + XOR) / 2."""
    d = sum(abs(x - y) for x, y in zip(a, b))
    s = sum(a) + sum(b)
    return 2 * d / (s + d) if s else 0.0


def _fraction(mine, theirs):
    xs = [(m ^ t).area() for m, t in zip(mine.regs, theirs.regs)]
    union = (sum(mine.areas) + sum(theirs.areas) + sum(xs)) / 2
    return (sum(xs) / union if union else 0.0), xs


def _compare(db, ours, top, kit, lib, cfg):
    a = db.Layout()
    a.read(ours)
    if abs(a.dbu - kit.dbu) > 1e-12:
        raise SystemExit(f"database units differ: {a.dbu} vs {kit.dbu}")
    mine = _shapes(db, a, a.cell(top), cfg, cfg["orients"])
    best, copies = (None, None, 2.0, None), []
    for name, theirs in lib:
        for o, m in mine.items():
            if _bound(m.areas, theirs.areas) > max(best[2], cfg["copy"]):
                continue
            f, xs = _fraction(m, theirs)
            if f < cfg["copy"]:
                copies.append([name, o, round(f, 6)])
            if f < best[2]:
                best = (name, o, f, xs)
    name, o, f, xs = best
    dbu2 = kit.dbu * kit.dbu
    return {"top": top, "nearest": name, "orient": o, "fraction": round(f, 6),
            "copies": sorted(copies, key=lambda c: c[2]),
            "layers": {f"{ld[0]}/{ld[1]}": round(x * dbu2, 6) for ld, x in zip(cfg["layers"], xs)}}


if __name__ == "__main__" and "pya" in sys.modules:
    import pya
    # `ours`, `kit` and `cfg` are set by klayout -rd
    conf = json.loads(cfg)                                               # noqa: F821
    layout, cells = _library(pya, kit, conf)                             # noqa: F821
    for gds, top in json.loads(ours):                                    # noqa: F821
        print(TAG + json.dumps(_compare(pya, gds, top, layout, cells, conf)), flush=True)
