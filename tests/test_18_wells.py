"""One well edge: every cell's n-well and nsdm/psdm meet at row.WELL_EDGE (spec.yaml's
row.well_edge), so a moved edge fails at the cell, not only in the block's DRC.

Logic cells and fills: nsdm from -IMP_BAND to WELL_EDGE, psdm and n-well from WELL_EDGE to
HEIGHT + IMP_BAND, each one rectangle across the full width.  tap_1 (egret/layout/tap.py): the
same n-well; nsdm and psdm bands +-IMP_BAND about their rails, and implant islands between them
that stop IMP_SPACE short of WELL_EDGE.  Planted, in every cell: each of those edges moved by
0.1 um and by one grid step, up and down, must fail; the same cell passed through the planting
with no move must pass."""
import gdstk
import pytest

from egret import spec
from egret.cells import BY_NAME, CELLS, TAP
from egret.signoff import faults
from egret.tech import layers as L
from egret.tech import row
from egret.tech import rules as r

LAYERS = {"nwell": L.NWELL, "nsdm": L.NSDM, "psdm": L.PSDM}
STEP = faults.GRID


def expected(cell):
    """layer -> set of rectangles (x0, y0, x1, y1) the cell must carry, rounded to 1 nm."""
    w, e, b, h, s = row.sites(cell.sites), row.WELL_EDGE, row.IMP_BAND, row.HEIGHT, r.IMP_SPACE
    if cell.name == TAP.name:
        want = {"nwell": [(0, e, w, h + b)],
                "nsdm": [(0, -b, w, b), (0, e + s, w, h - b)],
                "psdm": [(0, b, w, e - s), (0, h - b, w, h + b)]}
    else:
        want = {"nwell": [(0, e, w, h + b)], "nsdm": [(0, -b, w, e)], "psdm": [(0, e, w, h + b)]}
    return {k: {tuple(round(v, 3) for v in box) for box in boxes} for k, boxes in want.items()}


def drawn(gds, name):
    """layer -> set of merged shapes as rectangles; a shape that is not one is kept as its points."""
    cell = gdstk.read_gds(str(gds)).top_level()[0].flatten()
    assert cell.name == name
    out = {}
    for k, (layer, dt) in LAYERS.items():
        shapes = set()
        for p in gdstk.boolean(cell.get_polygons(layer=layer, datatype=dt), [], "or"):
            (x0, y0), (x1, y1) = p.bounding_box()
            rect = abs(p.area() - (x1 - x0) * (y1 - y0)) < 1e-9
            shapes.add(tuple(round(v, 3) for v in (x0, y0, x1, y1)) if rect
                       else tuple(map(tuple, p.points.round(3))))
        out[k] = shapes
    return out


def problems(gds, cell):
    have, want = drawn(gds, cell.name), expected(cell)
    return [f"{k}: drawn {sorted(have[k])}, row wants {sorted(want[k])}"
            for k in LAYERS if have[k] != want[k]]


def test_spec():
    assert spec.load()["row"]["well_edge"] == row.WELL_EDGE


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_one_edge(name, gds_dir):
    bad = problems(gds_dir / f"{name}.gds", BY_NAME[name])
    assert not bad, "\n".join(bad)


# (cell, layer, which edge, moves): every horizontal edge of the layer at that height moves
EDGES = [(c, k, row.WELL_EDGE) for c in CELLS if c != TAP for k in LAYERS] + \
    [(TAP, "nwell", row.WELL_EDGE), (TAP, "psdm", row.WELL_EDGE - r.IMP_SPACE),
     (TAP, "nsdm", row.WELL_EDGE + r.IMP_SPACE)]
PLANTS = [(c, k, y, dy) for c, k, y in EDGES for dy in (0.1, STEP, -STEP)]


@pytest.mark.parametrize("cell,layer,y,dy", PLANTS,
                         ids=[f"{c.name}-{k}-{y:.3f}{dy:+}" for c, k, y, dy in PLANTS])
def test_planted_edge(cell, layer, y, dy, gds_dir, work):
    out = faults.move_edge(gds_dir / f"{cell.name}.gds", cell.name,
                           work / f"{cell.name}_{layer}_{dy:+}.gds", LAYERS[layer], y, dy)
    bad = problems(out, cell)
    print(f"{cell.name} {layer} edge at {y:.3f} moved {dy:+}: {bad}")
    assert bad, f"{layer} edge moved {dy:+} um in {cell.name} passed"


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_planted_untouched(cell, gds_dir, work):
    """The planting itself (read, flatten, write) leaves a good cell good."""
    out = faults.move_edge(gds_dir / f"{cell.name}.gds", cell.name, work / f"{cell.name}_0.gds",
                           L.NWELL, row.WELL_EDGE, 0.0)
    assert not problems(out, cell)
