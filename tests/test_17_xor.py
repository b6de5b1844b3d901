"""No cell of ours is a copy of a kit cell: XOR of diff, poly and met1 against every hd cell in
four orientations, differing fraction (XOR area / union area) at or above xor.COPY_FRACTION.

Planted, all in the same KLayout run: the kit's inv_1 unchanged, with a 50 nm met1 speck inside
and outside its box, mirrored (MY, MX) and turned (R180) must count as copies; with an added met1
strap making the fraction just below the line it is a copy, just above it is not."""
import gdstk
import pytest

from egret.cells import CELLS
from egret.signoff import faults, xor
from egret.tech import layers as L

KIT_INV = "sky130_fd_sc_hd__inv_1"
SPECK = 0.05
NEAR = 0.02          # relative distance of the just-past pair from the line
TURNS = ("MY", "MX", "R180")


def _merged(cell, layer):
    return gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def _kit_figures(gds):
    """Union area of the three layers (um^2), their box, and the kit cell's met1."""
    cell = gdstk.read_gds(str(gds)).top_level()[0].flatten()
    regs = [_merged(cell, ld) for ld in (L.DIFF, L.POLY, L.MET1)]
    boxes = [p.bounding_box() for r in regs for p in r]
    box = (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)), \
          (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))
    return sum(p.area() for r in regs for p in r), box, regs[2]


def _strap(box, met1, union, fraction):
    """A met1 rectangle in the middle of the box, off the kit's met1, whose area a gives
    a / (union + a) = fraction; returns it and the fraction its 1 nm rounding gives."""
    (x0, y0), (x1, y1) = box
    w = round((x1 - x0) / 2, 3)
    a = fraction * union / (1 - fraction)
    h = round(a / w, 3)
    cx, cy = round((x0 + x1 - w) / 2, 3), round((y0 + y1 - h) / 2, 3)
    rect = ((cx, cy), (cx + w, cy + h))
    assert not gdstk.boolean(gdstk.rectangle(*rect), met1, "and"), "strap overlaps the kit's met1"
    return rect, w * h / (union + w * h)


@pytest.fixture(scope="module")
def planted(work):
    """name -> (gds, what it must be: expected fraction or the orientation it was turned by)."""
    src = xor.kit_cell(KIT_INV, work / f"{KIT_INV}.gds")
    union, box, met1 = _kit_figures(src)
    (x0, y0), (x1, y1) = box
    cx, cy = round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)
    speck_in = ((cx, cy), (cx + SPECK, cy + SPECK))
    assert not gdstk.boolean(gdstk.rectangle(*speck_in), met1, "and"), "speck lies on the kit's met1"
    speck_out = ((x0 - 0.5, y0 - 0.5), (x0 - 0.5 + SPECK, y0 - 0.5 + SPECK))
    out = {"copy": (src, 0.0)}
    speck = SPECK ** 2 / (union + SPECK ** 2)
    for name, rect in (("speck_in", speck_in), ("speck_out", speck_out)):
        out[name] = (faults.add(src, KIT_INV, work / f"{name}.gds", L.MET1, rect), speck)
    for o in TURNS:
        out[o] = (faults.mirrored(src, KIT_INV, work / f"{o}.gds", o), o)
    for name, k in (("below", 1 - NEAR), ("above", 1 + NEAR)):
        rect, f = _strap(box, met1, union, xor.COPY_FRACTION * k)
        out[name] = (faults.add(src, KIT_INV, work / f"{name}.gds", L.MET1, rect), f)
    return out


@pytest.fixture(scope="module")
def results(gds_dir, planted):
    """One KLayout run: our cells by name, then the planted ones (all named as the kit cell)."""
    pairs = [(gds_dir / f"{c.name}.gds", c.name) for c in CELLS]
    pairs += [(gds, KIT_INV) for gds, _ in planted.values()]
    res = xor.nearest_all(pairs)
    return dict(zip([c.name for c in CELLS], res)), dict(zip(planted, res[len(CELLS):]))


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_not_a_copy(name, results):
    r = results[0][name]
    print(f"{name}: nearest {r.nearest} {r.orient}, differing fraction {r.fraction} {r.layers}")
    assert not r.copy and not r.copies, f"{name} is a copy of {r.copies}"


@pytest.mark.parametrize("name", ["copy", "speck_in", "speck_out", "below"])
def test_planted_copy(name, results, planted):
    r, want = results[1][name], planted[name][1]
    print(f"{name}: nearest {r.nearest} {r.orient}, fraction {r.fraction} (built {want:.6f})")
    assert r.copy and [KIT_INV, "R0"] in [c[:2] for c in r.copies], r
    assert r.fraction == pytest.approx(want, abs=1e-5)


@pytest.mark.parametrize("orient", TURNS)
def test_planted_turned(orient, results):
    r = results[1][orient]
    print(f"{orient}: nearest {r.nearest} {r.orient}, fraction {r.fraction}")
    assert [KIT_INV, orient, 0.0] in r.copies, r


def test_planted_just_above(results, planted):
    r, want = results[1]["above"], planted["above"][1]
    print(f"above: nearest {r.nearest} {r.orient}, fraction {r.fraction} (built {want:.6f})")
    assert want > xor.COPY_FRACTION and r.fraction == pytest.approx(want, abs=1e-5)
    assert not r.copy and not r.copies, r
