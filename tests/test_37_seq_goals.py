"""Flip-flop goals (spec.yaml `goals: flop`): every cell of egret.cells.SEQUENTIAL against
its hd peer at tt, from the committed tt Liberty and hd's: its area, and its clock energy
per cycle with D held (the datasheet's E(CLK rise) + E(CLK fall)).

A flop that misses a goal is a row of UNMET.md named `<goal>: <cell>` (`area`, `clock
energy`) whose goal column says `at most <goal> x hd` and whose measured column gives the
figure (`26.28 um^2`, `42.96 fJ`) and `(<ratio> x hd`, both to 2 decimals; a flop that
meets it has no such row.  A row whose figure, ratio or goal disagrees fails.

Planted, per cell and goal: the figure 0.01 (um^2 or fJ) inside the goal and at it is met,
0.01 past is not, each checked against UNMET.md with its row and without: only a met goal
without a row and a missed one with its row pass.  A row whose figure is 0.01 off either
way, whose ratio is 0.01 off either way, or whose goal is another's, fails.
"""
import pytest

from egret.cells import ROOT, SEQUENTIAL
from egret import spec
from egret.char import libparse as lp
from egret.views import datasheet, verilog

SPEC = spec.load()["goals"]["flop"]
GOALS = {g: float(v["at_most"]) for g, v in SPEC.items()}
UNITS = {"area": "um^2", "clock_energy": "fJ"}
UNMET = ROOT / "UNMET.md"
STEP = 0.01           # the figures' last shown digit


def binds(goal, cell):
    """Does spec.yaml's `goal` hold `cell` to it?"""
    cells = SPEC[goal]["cells"]
    return cells == "all" or cell.name in cells


CASES = [(c, g) for c in SEQUENTIAL for g in GOALS if binds(g, c)]
IDS = [f"{c.name}-{g}" for c, g in CASES]


def figure(group, cell, goal):
    """The figure a goal bounds, of a Liberty cell group read with `cell`'s pin names."""
    if goal == "area":
        return float(group.attrs["area"])
    if goal == "clock_energy":
        return datasheet.per_cycle(datasheet.energy_parts(group, cell), 0)
    raise KeyError(goal)


def hd_figure(cell, goal):
    return figure(lp.cell(datasheet.hd_lib(), cell.hd_peer), cell, goal)


def figures(cell, goal):
    """(ours, the hd peer's) from the committed tt Liberty and hd's."""
    lib = verilog.lib_file(ROOT / "cells", cell)
    assert lib.is_file(), f"{cell.name}: no committed tt Liberty ({lib.name})"
    return figure(lp.cell(lp.read(lib), cell.name), cell, goal), hd_figure(cell, goal)


def met(ours, hd, goal):
    return ours <= GOALS[goal] * hd


def row_name(goal, cell):
    return f"{goal.replace('_', ' ')}: {cell.name}"


def unmet_row(text, goal, cell):
    """The cells of UNMET.md's row for `goal` of `cell`, or None."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == row_name(goal, cell):
            return cells
    return None


def problems(text, cell, goal, ours, hd):
    """What disagrees between UNMET.md `text` and the measured figures."""
    row = unmet_row(text, goal, cell)
    if met(ours, hd, goal):
        return ["met, yet a row of UNMET.md"] if row else []
    if not row:
        return [f"missed ({ours / hd:.2f} x hd), no row of UNMET.md"]
    want = {1: f"at most {GOALS[goal]:g} x hd",
            2: f"{ours:.2f} {UNITS[goal]} ({ours / hd:.2f} x hd"}
    return [f"row lacks '{w}'" for k, w in want.items() if w not in row[k]]


@pytest.mark.parametrize("cell,goal", CASES, ids=IDS)
def test_goal_and_unmet_agree(cell, goal):
    ours, hd = figures(cell, goal)
    print(f"{cell.name} {goal}: {ours:.2f} {UNITS[goal]} = {ours / hd:.3f} x {cell.hd_peer} "
          f"({hd:.2f}; goal {GOALS[goal]:g}): {'met' if met(ours, hd, goal) else 'missed'}")
    assert problems(UNMET.read_text(), cell, goal, ours, hd) == []


def test_every_goal_has_a_figure():
    assert set(GOALS) == set(UNITS)


def without_row(text, goal, cell):
    return "\n".join(ln for ln in text.splitlines()
                     if not ln.startswith(f"| {row_name(goal, cell)} |")) + "\n"


def with_row(text, goal, cell, ours, hd, goal_ratio=None, ratio=None):
    """UNMET.md text with a row for `goal` of `cell` stating figure `ours`, its ratio (by
    default ours / hd) and the goal (by default spec.yaml's), replacing any row of it."""
    g = GOALS[goal] if goal_ratio is None else goal_ratio
    r = ours / hd if ratio is None else ratio
    return without_row(text, goal, cell) + (
        f"| {row_name(goal, cell)} | at most {g:g} x hd {cell.hd_peer} | "
        f"{ours:.2f} {UNITS[goal]} ({r:.2f} x hd). Planted. | - |\n")


@pytest.mark.parametrize("listed", [True, False], ids=["listed", "unlisted"])
@pytest.mark.parametrize("where,ok_met", [(-STEP, True), (0, True), (STEP, False)],
                         ids=["inside", "at", "past"])
@pytest.mark.parametrize("cell,goal", CASES, ids=IDS)
def test_goal_edge_planted(cell, goal, where, ok_met, listed):
    """Planted: the figure just inside, at and just past the goal, with and without its
    row: only a met goal without a row and a missed one with it pass."""
    hd = hd_figure(cell, goal)
    ours = GOALS[goal] * hd + where
    assert met(ours, hd, goal) == ok_met
    base = UNMET.read_text()
    text = with_row(base, goal, cell, ours, hd) if listed else without_row(base, goal, cell)
    assert (problems(text, cell, goal, ours, hd) == []) == (ok_met != listed)


@pytest.mark.parametrize("kind", ["figure up", "figure down", "ratio up", "ratio down",
                                  "goal"])
@pytest.mark.parametrize("cell,goal", CASES, ids=IDS)
def test_stale_row_planted(cell, goal, kind):
    """Planted: a missed goal's row with its figure or ratio 0.01 off, or another goal."""
    hd = hd_figure(cell, goal)
    ours = GOALS[goal] * hd * 1.5            # missed
    good = with_row(UNMET.read_text(), goal, cell, ours, hd)
    assert problems(good, cell, goal, ours, hd) == []
    off = STEP if kind.endswith("up") else -STEP
    if kind == "goal":
        bad = with_row(good, goal, cell, ours, hd, goal_ratio=GOALS[goal] + 0.05)
    elif kind.startswith("figure"):
        bad = with_row(good, goal, cell, ours + off, hd, ratio=ours / hd)
    else:
        bad = with_row(good, goal, cell, ours, hd, ratio=ours / hd + off)
    assert problems(bad, cell, goal, ours, hd) != []


def named_flops():
    return {c.name for c in SEQUENTIAL}


def unknown(goals):
    """Cells a goal names that are no flop of the library or its drafts."""
    return sorted(n for v in goals.values() if v["cells"] != "all" for n in v["cells"]
                  if n not in named_flops())


def test_goal_cells_are_flops():
    assert unknown(SPEC) == []


def test_goal_naming_no_flop_fails():
    """Planted: a goal binding a name that is no flop."""
    bad = {**SPEC, "area": {"at_most": 0.8, "cells": ["egret_sc__nothing_1"]}}
    assert unknown(bad) == ["egret_sc__nothing_1"]
