"""Area goals: mux2_1 and einvp_1 at most 7/8 of their hd peer's area (issue 6).  A cell that
misses its goal is a row of UNMET.md, and one that meets it is not: a test fails when the
list and the measurement disagree.  Planted: either cell one site wider or narrower flips
its verdict, so the check fails against the list as it stands."""
import dataclasses
import re

import pytest

from egret import kit
from egret.cells import BY_NAME, ROOT
from egret.tech import row

GOAL = 7 / 8
CELLS = [BY_NAME[f"egret_sc__{n}"] for n in ("mux2_1", "einvp_1")]


def hd_area(name):
    lef = kit.hd("lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"MACRO {name}\n.*?SIZE ([\d.]+) BY ([\d.]+) ;", lef, re.S)
    return float(m[1]) * float(m[2])


def area(cell):
    return row.sites(cell.sites) * row.HEIGHT


def met(cell):
    return area(cell) <= GOAL * hd_area(cell.hd_peer) * (1 + 1e-9)


def listed(cell):
    return f"| area: {cell.name} |" in (ROOT / "UNMET.md").read_text()


def disagree(cell):
    return met(cell) == listed(cell)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_goal_and_unmet_agree(cell):
    print(f"{cell.name}: {area(cell):.3f} um^2 = {area(cell) / hd_area(cell.hd_peer):.3f} x hd "
          f"(goal {GOAL}); {'met' if met(cell) else 'unmet, listed'}")
    assert not disagree(cell)


@pytest.mark.parametrize("dk", (1, -1))
@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_one_site_flips_the_verdict(cell, dk):
    """mux2_1 sits exactly on its goal (9 sites) and einvp_1 one site over (6 for 5): one
    site more makes mux2_1 disagree with the list, one site less einvp_1."""
    other = dataclasses.replace(cell, sites=cell.sites + dk)
    assert disagree(other) == (met(other) != met(cell))
    flips = {("egret_sc__mux2_1", 1), ("egret_sc__einvp_1", -1)}
    assert disagree(other) == ((cell.name, dk) in flips)
