"""Pin access (egret.signoff.access) on the committed LEF of every cell with signal pins:
each pin has a li1 grid site whose router via (mcon and met1 pad) keeps met1.2 from the
cell's other met1.  A pin without one is declared in UNMET.md, row `pin access: <cell>`,
each such pin in backticks; a test fails when the list and the LEF disagree.

Planted: a met1 OBS rectangle beside a pin's open site at met1.2 (passes) and 5 nm closer
(fails), on each side; the pin's li1 cut 5 nm short of the site's mcon (fails) or flush
with it (passes); the UNMET row dropped or naming a reachable pin (fails)."""
import re

import pytest

from egret import cells as lib
from egret.cells import ROOT
from egret.signoff import access

ACTIVE = [c for c in lib.CELLS if c.active]
UNMET = ROOT / "UNMET.md"


def declared(text, cell):
    """The pins UNMET.md's `pin access` row of `cell` names."""
    row = next((ln for ln in text.splitlines() if ln.startswith(f"| pin access: {cell.name} |")), "")
    return sorted(set(re.findall(r"`(\w+)`", row.split("|")[3] if row.count("|") > 3 else "")))


def disagree(lef_text, unmet_text, cell):
    return sorted(access.blocked(lef_text, cell)) != declared(unmet_text, cell)


@pytest.mark.parametrize("cell", ACTIVE, ids=lambda c: c.name)
def test_every_pin_reachable_or_unmet(cell):
    text = cell.path(".lef").read_text()
    for p in (*cell.inputs, *cell.outputs):
        print(cell.name, p, [(x / 1e3, y / 1e3, ok) for x, y, ok in access.sites(text, p)])
    assert not disagree(text, UNMET.read_text(), cell)


def first_open(text, cell):
    for p in (*cell.inputs, *cell.outputs):
        for x, y, ok in access.sites(text, p):
            if ok:
                return p, x, y, ok[0]
    raise AssertionError(f"{cell.name}: no open site")


def with_obs(text, rect):
    a, b, c, d = (f"{v / 1000:.3f}" for v in rect)
    return text.replace("  OBS\n", f"  OBS\n      LAYER met1 ;\n        RECT {a} {b} {c} {d} ;\n", 1)


REACHABLE = [c for c in ACTIVE if not declared(UNMET.read_text(), c)]


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("cell", REACHABLE, ids=lambda c: c.name)
def test_obs_at_the_spacing_limit(cell, side):
    """An OBS square at met1.2 from the pad of every open site of a pin leaves it open; 5 nm
    closer closes that site."""
    text = cell.path(".lef").read_text()
    pin, x, y, k = first_open(text, cell)
    hx, hy = access.PADS[k]
    s = access.SPACE
    at = {"left": (x - hx - s - 140, y - 70, x - hx - s, y + 70),
          "right": (x + hx + s, y - 70, x + hx + s + 140, y + 70),
          "below": (x - 70, y - hy - s - 140, x + 70, y - hy - s),
          "above": (x - 70, y + hy + s, x + 70, y + hy + s + 140)}[side]
    sign = {"left": (1, 0), "right": (-1, 0), "below": (0, 1), "above": (0, -1)}[side]
    closer = (at[0] + 5 * sign[0], at[1] + 5 * sign[1], at[2] + 5 * sign[0], at[3] + 5 * sign[1])
    site = lambda t: next(ok for a, b, ok in access.sites(t, pin) if (a, b) == (x, y))
    assert k in site(with_obs(text, at))
    assert k not in site(with_obs(text, closer))


def test_mcon_must_lie_in_the_pin():
    """A lone pin rectangle flush with a site's mcon holds it; 5 nm short does not."""
    x, y, h = 230, 1190, access.H
    head = "  PIN A\n    DIRECTION INPUT ;\n    PORT\n      LAYER li1 ;\n"
    for short, want in ((0, 1), (5, 0)):
        rect = f"        RECT {(x - h + short) / 1e3:.3f} {(y - h) / 1e3:.3f} {(x + h) / 1e3:.3f} {(y + h) / 1e3:.3f} ;\n"
        text = head + rect + "    END\n  END A\n  OBS\n  END\n"
        assert len(access.sites(text, "A")) == want


@pytest.mark.parametrize("cell", ACTIVE, ids=lambda c: c.name)
def test_unmet_row_planted(cell):
    """Dropping the cell's row, or naming one more (reachable) pin in it, disagrees."""
    lef_text, text = cell.path(".lef").read_text(), UNMET.read_text()
    blocked = access.blocked(lef_text, cell)
    row = f"| pin access: {cell.name} | x | {' '.join(f'`{p}`' for p in blocked)} | 18 |"
    base = "\n".join(ln for ln in text.splitlines() if not ln.startswith(f"| pin access: {cell.name} |"))
    assert not disagree(lef_text, base + "\n" + row + "\n", cell)
    if blocked:
        assert disagree(lef_text, base, cell)
    free = [p for p in (*cell.inputs, *cell.outputs) if p not in blocked]
    if free:
        extra = row.replace(" | 18 |", f" `{free[0]}` | 18 |")
        assert disagree(lef_text, base + "\n" + extra + "\n", cell)
