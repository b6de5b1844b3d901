"""LEF view of every cell, read back from its GDS: what the router sees is what was drawn.

Pins come from the pin-purpose shapes named by the text on the same layer (li1 signals,
met1 rails); VPB/VNB are written as hd does (nwell / pwell) so that OpenROAD connects
and writes all six ports of the CDL subckt, and block LVS compares like with like.
Everything else on li1 and met1 becomes OBS.  Numbers are integer nm printed as %.3f,
rectangles sorted, so a rebuild is byte-identical.
"""
from pathlib import Path

import gdstk

from egret import cells as lib
from egret.tech import layers as L
from egret.tech import row

VERSION = """VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
"""
UNITS = """UNITS
  DATABASE MICRONS 1000 ;
END UNITS
"""
LIB = "egret_sc"
SIGNAL = {"li1": (L.LI1_PIN, L.LI1_LABEL)}
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}
BODY = {"VPB": "POWER", "VNB": "GROUND"}


def nm(x):
    return int(round(x * 1000))


def um(v):
    return f"{v / 1000:.3f}"


# --- geometry (integer nm rectangles) -------------------------------------------------

def polys(cell, layer):
    return [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def labels(cell, layer):
    return [t for t in cell.get_labels(layer=layer[0], texttype=layer[1])]


def to_rects(ps):
    """Rectilinear polygons -> non-overlapping rectangles: horizontal slabs, merged down."""
    ps = gdstk.boolean(ps, [], "or", precision=1e-4) if ps else []
    ys = sorted({nm(y) for p in ps for _, y in p.points})
    slabs = []
    for y0, y1 in zip(ys, ys[1:]):
        # half a nm inside the slab: cut at its edges, two pads standing on one wire came
        # back as one polygon joined along the wire's top, and its box filled the gap
        # between them (the ACFF's OBS hid two pins)
        band = gdstk.rectangle((-1e4, (y0 + 0.5) / 1000), (1e4, (y1 - 0.5) / 1000))
        xs = sorted((nm(a[0]), nm(b[0])) for a, b in
                    (q.bounding_box() for q in gdstk.boolean(ps, band, "and", precision=1e-4)))
        slabs.append((y0, y1, merge_x(xs)))
    return stack(slabs)


def merge_x(xs):
    out = []
    for a, b in xs:
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(b, out[-1][1]))
        else:
            out.append((a, b))
    return out


def stack(slabs):
    """Join a slab interval with an identical one directly below it."""
    open_, done = {}, []
    for y0, y1, xs in slabs:
        nxt = {}
        for x in xs:
            r = open_.pop(x, None)
            nxt[x] = (r[0], y1) if r and r[1] == y0 else (y0, y1)
            if r and r[1] != y0:
                done.append((x[0], r[0], x[1], r[1]))
        done += [(x[0], a, x[1], b) for x, (a, b) in open_.items()]
        open_ = nxt
    done += [(x[0], a, x[1], b) for x, (a, b) in open_.items()]
    return sorted(done, key=lambda r: (r[1], r[0], r[3], r[2]))


def minus(a, b):
    if not b:
        return a
    return gdstk.boolean(a, b, "not", precision=1e-4)


# --- reading the cell -----------------------------------------------------------------

def load(gds):
    name = Path(gds).stem
    tops = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    if name not in tops:
        raise ValueError(f"{gds}: no top cell {name}")
    return tops[name].copy(name).flatten()


def named(cell, pin, text):
    """Pin-purpose shapes grouped by the text that lies on them."""
    shapes, out = polys(cell, pin), {}
    for t in labels(cell, text):
        hit = [p for p in shapes if p.contain(t.origin)]
        if not hit:
            raise ValueError(f"{cell.name}: text {t.text} on {text} lies on no pin shape")
        out.setdefault(t.text, []).extend(hit)
    return out


def body(cell):
    """VPB on the n-well under its text, VNB on pwell pin shapes or the cell outside the well."""
    out = {}
    if labels(cell, L.NWELL_LABEL):
        pin = polys(cell, L.NWELL_PIN) or polys(cell, L.NWELL)
        out["VPB"] = ("nwell", pin)
    if labels(cell, L.SUB_LABEL):
        pw = polys(cell, L.PWELL_PIN) or minus([box(cell)], polys(cell, L.NWELL))
        out["VNB"] = ("pwell", pw)
    return out


def box(cell):
    b = polys(cell, L.BOUNDARY)
    (x0, y0), (x1, y1) = (b[0] if b else cell).bounding_box()
    return gdstk.rectangle((x0, y0), (x1, y1))


def size(cell):
    (x0, y0), (x1, y1) = box(cell).bounding_box()
    if (nm(x0), nm(y0)) != (0, 0):
        raise ValueError(f"{cell.name}: boundary origin {x0},{y0} is not 0,0")
    return nm(x1), nm(y1)


# --- writing --------------------------------------------------------------------------

def rect_lines(layer, ps, ind="      "):
    out = [f"{ind}LAYER {layer} ;"]
    out += [f"{ind}  RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in to_rects(ps)]
    return out


def pin_text(name, direction, use, layer, ps, abut=False):
    out = [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if abut:
        out.append("    SHAPE ABUTMENT ;")
    out += ["    PORT"] + rect_lines(layer, ps) + ["    END", f"  END {name}"]
    return out


def pins(spec, cell):
    sig = named(cell, L.LI1_PIN, L.LI1_LABEL)
    pwr = named(cell, L.MET1_PIN, L.MET1_LABEL)
    want = set(spec.inputs) | set(spec.outputs)
    if set(sig) != want or set(pwr) != set(RAILS):
        raise ValueError(f"{spec.name}: pins {sorted(sig)}/{sorted(pwr)} != {sorted(want)}")
    out = {}
    for n, ps in sig.items():
        out[n] = pin_text(n, "INPUT" if n in spec.inputs else "OUTPUT", "SIGNAL", "li1", ps)
    for n, ps in pwr.items():
        out[n] = pin_text(n, "INOUT", RAILS[n], "met1", ps, abut=True)
    for n, (layer, ps) in body(cell).items():
        out[n] = pin_text(n, "INOUT", BODY[n], layer, ps)
    return [line for n in sorted(out) for line in out[n]]


def obs(cell):
    li = minus(polys(cell, L.LI1), polys(cell, L.LI1_PIN))
    m1 = minus(polys(cell, L.MET1), polys(cell, L.MET1_PIN))
    out = ["  OBS"]
    for layer, ps in (("li1", li), ("met1", m1)):
        if ps:
            out += rect_lines(layer, ps)
    return out + ["  END"]


def macro(spec, gds):
    cell = load(gds)
    w, h = size(cell)
    head = [f"MACRO {spec.name}", f"  CLASS {spec.kind} ;", f"  FOREIGN {spec.name} ;",
            "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(w)} BY {um(h)} ;",
            "  SYMMETRY X Y ;", f"  SITE {row.SITE_NAME} ;"]
    return "\n".join(head + pins(spec, cell) + obs(cell) + [f"END {spec.name}", ""])


def site():
    return (f"SITE {row.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {row.SITE_W:.3f} BY {row.HEIGHT:.3f} ;\nEND {row.SITE_NAME}\n")


def build(gds_dir, outdir):
    gds_dir, outdir = Path(gds_dir), Path(outdir)
    macros = []
    for spec in lib.CELLS:
        text = macro(spec, gds_dir / f"{spec.name}.gds")
        macros.append(text)
        p = outdir / spec.family / f"{spec.name}.lef"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(VERSION + text + "END LIBRARY\n")
    merged = outdir / f"{LIB}.lef"
    merged.write_text(VERSION + UNITS + site() + "".join(macros) + "END LIBRARY\n")
    return merged


# --- checks ---------------------------------------------------------------------------

def lef_pins(text):
    """{pin: [(layer, rect nm)]} of the first MACRO in a LEF text."""
    out, pin, layer = {}, None, None
    for line in text.splitlines():
        w = line.split()
        if w[:1] == ["PIN"]:
            pin = w[1]
        elif w[:1] == ["END"] and pin and w[1:2] == [pin]:
            pin = None
        elif w[:1] == ["LAYER"]:
            layer = w[1]
        elif w[:1] == ["RECT"] and pin:
            out.setdefault(pin, []).append((layer, tuple(nm(float(v)) for v in w[1:5])))
    return out


def lef_obs(text):
    """[(layer, rect nm)] of the OBS of the first MACRO in a LEF text."""
    out, inside, layer = [], False, None
    for line in text.splitlines():
        w = line.split()
        if w[:1] == ["OBS"]:
            inside = True
        elif inside and w[:1] == ["END"]:
            break
        elif inside and w[:1] == ["LAYER"]:
            layer = w[1]
        elif inside and w[:1] == ["RECT"]:
            out.append((layer, tuple(nm(float(v)) for v in w[1:5])))
    return out


def off_shape(text, gds):
    """LEF signal and rail pin rectangles not covered by a same-named pin shape of the GDS."""
    cell = load(gds)
    shapes = {**named(cell, L.LI1_PIN, L.LI1_LABEL), **named(cell, L.MET1_PIN, L.MET1_LABEL)}
    bad = []
    for pin, rs in lef_pins(text).items():
        if pin in BODY:
            continue
        for layer, (a, b, c, d) in rs:
            r = gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000))
            left = gdstk.boolean(r, shapes.get(pin, []), "not", precision=1e-4)
            if any(q.area() > 1e-8 for q in left):
                bad.append((pin, layer, (a, b, c, d)))
    return bad


def on_grid(rects):
    """True when some rectangle covers a li1 grid point (x 0.23+0.46k, y 0.17+0.34k)."""
    (ox, px), (oy, py) = [tuple(nm(v) for v in g) for g in (row.GRID_X, row.GRID_Y)]
    for a, b, c, d in rects:
        xs = [x for x in range(ox, c + 1, px) if x >= a]
        ys = [y for y in range(oy, d + 1, py) if y >= b]
        if xs and ys:
            return True
    return False


def off_grid(text, spec):
    pins = lef_pins(text)
    return [p for p in (*spec.inputs, *spec.outputs)
            if not on_grid([r for _, r in pins.get(p, [])])]

