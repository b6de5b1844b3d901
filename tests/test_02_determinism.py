"""Two layout builds, in two processes and two folders, are byte-identical cell by cell
(gds.STAMP fixes the timestamp gdstk writes).  Planted: a file stamped with the write time,
and one with a single shape moved one grid step, must differ."""
import os
import subprocess
import sys

import pytest

from egret.cells import CELLS, ROOT
from egret.layout import design, gds
from egret.signoff.faults import GRID

NAMES = [c.name for c in CELLS]


def differing(a, b):
    """Cells whose GDS bytes differ between folders a and b."""
    return [n for n in NAMES if (a / f"{n}.gds").read_bytes() != (b / f"{n}.gds").read_bytes()]


def build_in_process(out, seed):
    """The layout build in a fresh interpreter (its own hash seed, so set order may differ)."""
    env = dict(os.environ, PYTHONHASHSEED=str(seed))
    subprocess.run([sys.executable, "-c", f"from egret.layout import build; build({str(out)!r})"],
                   cwd=ROOT, env=env, check=True, capture_output=True, stdin=subprocess.DEVNULL)
    return out


@pytest.fixture(scope="module")
def two(work):
    return build_in_process(work / "a", 1), build_in_process(work / "b", 2)


def planted(work, two, name, write):
    """Folder b with one cell rewritten by write(path)."""
    d = work / f"planted_{name}"
    d.mkdir(exist_ok=True)
    for n in NAMES:
        (d / f"{n}.gds").write_bytes((two[1] / f"{n}.gds").read_bytes())
    write(d / f"{name}.gds")
    return d


def test_two_builds_are_byte_identical(two):
    assert all((two[0] / f"{n}.gds").stat().st_size > 0 for n in NAMES)
    assert differing(*two) == []


@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_rewrite_with_fixed_stamp_is_identical(work, two, cell):
    """The just-inside twin of the planted cases: the same cell written again is equal."""
    d = planted(work, two, cell.name, lambda p: gds.save(gds.to_cell(design(cell)), p))
    assert differing(two[0], d) == []


@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_write_time_stamp_differs(work, two, cell):
    d = planted(work, two, cell.name, lambda p: gds.write(design(cell), p, stamp=None))
    assert differing(two[0], d) == [cell.name]


@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_shape_moved_one_grid_step_differs(work, two, cell):
    def moved(p):
        c = gds.to_cell(design(cell))
        c.polygons[0].translate(GRID, 0)
        gds.save(c, p)
    d = planted(work, two, cell.name, moved)
    assert differing(two[0], d) == [cell.name]
