"""Test layouts built from cell GDS files: a cell between taps, and a flipped-row array."""
from pathlib import Path

import gdstk

from egret import cells
from egret.tech import layers as L
from egret.tech import row

INV, MUX2, EINVP, TGFF, ACFF = (cells.PREFIX + n for n in
                                ("inv_1", "mux2_1", "einvp_1", "tgff_1", "acff_1"))
FILL1, FILL2 = (cells.PREFIX + f"fill_{n}" for n in (1, 2))
TAP = cells.TAP.name
# Every cell beside every other and beside taps and fills, each logic cell twice running.
ROW = (TAP, INV, INV, FILL1, TAP, MUX2, EINVP, INV, MUX2, MUX2, FILL2, EINVP, EINVP, TAP,
       INV, FILL1, MUX2, FILL2, EINVP, TGFF, TAP, TGFF, TGFF, INV, TAP, FILL1, TGFF, MUX2,
       EINVP, TAP, ACFF, ACFF, FILL1, TAP, TGFF, ACFF, INV, TAP)


def width(cell):
    if cell.name in cells.BY_NAME:
        return row.sites(cells.BY_NAME[cell.name].sites)
    # a cell outside the library (a kit stand-in): its standard-cell area
    area = cell.get_polygons(layer=L.STDCELL[0], datatype=L.STDCELL[1])
    return round(area[0].bounding_box()[1][0] - area[0].bounding_box()[0][0], 3)


def _load(lib, gds_dir, name, seen):
    if name not in seen:
        src = gdstk.read_gds(str(Path(gds_dir) / f"{name}.gds"))
        top = next(c for c in src.cells if c.name == name)
        for c in [top, *top.dependencies(True)]:
            if c.name not in {x.name for x in lib.cells}:
                lib.add(c)
        seen[name] = top
    return seen[name]


def _place(top, lib, gds_dir, names, y, flip, seen):
    x = 0.0
    for n in names:
        c = _load(lib, gds_dir, n, seen)
        # a flipped row is mirrored about its own bottom edge, then lifted one height
        top.add(gdstk.Reference(c, (x, y), x_reflection=flip))
        x += width(c)
    return x


def _label(top, rails, x1):
    """Make the rails ports of the top cell (text + pin shape): taps can vanish in the
    hierarchy and VGND become VSUBS."""
    for y, net in rails:
        top.add(gdstk.Label(net, (x1 / 2, y), layer=L.MET1_LABEL[0], texttype=L.MET1_LABEL[1]),
                gdstk.rectangle((0, y - row.RAIL_W / 2), (x1, y + row.RAIL_W / 2),
                                layer=L.MET1_PIN[0], datatype=L.MET1_PIN[1]))


def _write(lib, top, out):
    lib.add(top)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def sandwich(name, gds_dir, out, tap=TAP, height=row.HEIGHT):
    """tap | cell | tap abutted in one row; top cell `sandwich_<name>`."""
    lib, seen = gdstk.Library(), {}
    top = gdstk.Cell(f"sandwich_{name}")
    x1 = _place(top, lib, gds_dir, (tap, name, tap), 0.0, False, seen)
    _label(top, ((0.0, "VGND"), (height, "VPWR")), x1)
    return _write(lib, top, out)


def array(gds_dir, out, names=ROW, rows=3, height=row.HEIGHT):
    """`rows` rows of `names`; odd rows mirrored so neighbours share a rail; top cell `array`."""
    lib, seen = gdstk.Library(), {}
    top = gdstk.Cell("array")
    for k in range(rows):
        flip = k % 2 == 1
        _place(top, lib, gds_dir, names, (k + flip) * height, flip, seen)
    return _write(lib, top, out)
