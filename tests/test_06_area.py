"""Area goals of the logic cells: mux2_1 and einvp_1 at most 7/8 of their hd peer's area
(issue 6); the flip-flops' goals are spec.yaml's (tests/test_37_seq_goals.py).  A cell that misses its goal is a row of UNMET.md, and
one that meets it is not: a test fails when the list and the measurement disagree.
Planted, per cell: a copy at the widest width that meets the goal and one a site wider (just
inside, just past) get opposite verdicts, and exactly one of them disagrees with the list."""
import dataclasses
import re

import pytest

from egret import kit
from egret.cells import BY_NAME, ROOT
from egret.tech import row

GOALS = {"mux2_1": 7 / 8, "einvp_1": 7 / 8}
CELLS = [BY_NAME[f"egret_sc__{n}"] for n in GOALS]


def goal(cell):
    return GOALS[cell.name.removeprefix("egret_sc__")]


def hd_area(name):
    lef = kit.hd("lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"MACRO {name}\n.*?SIZE ([\d.]+) BY ([\d.]+) ;", lef, re.S)
    return float(m[1]) * float(m[2])


def area(cell):
    return row.sites(cell.sites) * row.HEIGHT


def met(cell):
    return area(cell) <= goal(cell) * hd_area(cell.hd_peer) * (1 + 1e-9)


def listed(cell):
    return f"| area: {cell.name} |" in (ROOT / "UNMET.md").read_text()


def disagree(cell):
    return met(cell) == listed(cell)


def widest_met(cell):
    """The most sites at which `cell` would meet its goal."""
    k = 1
    while met(dataclasses.replace(cell, sites=k + 1)):
        k += 1
    return k


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_goal_and_unmet_agree(cell):
    print(f"{cell.name}: {cell.sites} sites, {area(cell):.3f} um^2 = "
          f"{area(cell) / hd_area(cell.hd_peer):.3f} x hd (goal {goal(cell):.3f}, "
          f"{widest_met(cell)} sites); {'met' if met(cell) else 'unmet, listed'}")
    assert not disagree(cell)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_goal_edge_flips_the_verdict(cell):
    k = widest_met(cell)
    inside, past = (dataclasses.replace(cell, sites=n) for n in (k, k + 1))
    assert met(inside) and not met(past)
    assert disagree(inside) != disagree(past)
    assert disagree(inside) == listed(cell) and disagree(past) == (not listed(cell))


def test_known_widths():
    """The goals in sites, as the issues state them: 9 and 5."""
    assert [widest_met(c) for c in CELLS] == [9, 5]
