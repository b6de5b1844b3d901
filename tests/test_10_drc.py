"""Magic DRC (drc(full)) and the kit's KLayout deck: zero errors on a cell between taps and on
a flipped-row array.  Just past a limit, in both decks: inv_1 with a legal-sized island one grid
step closer than a spacing rule to a shape of its layer (li.3, and poly.2 in the front end)
fails that rule and no other; the same island at exactly the rule's spacing is clean."""
import shutil

import pytest

from egret.cells import TAP
from egret.signoff import compose, faults, klayout_drc, magic_drc
from egret.tech import layers as L
from egret.tech import rules as r

INV = compose.INV
TOOLS = {"magic": magic_drc.drc, "klayout": klayout_drc.drc}
STEP = faults.GRID
# rule -> layer, spacing, island width, other layers kept clear (the island makes no other error)
RULES = {
    "li.3": (L.LI1, r.LI1_SPACE, r.LI1_WIDTH, ()),
    "poly.2": (L.POLY, r.POLY_SPACE, r.POLY_WIDTH,
               ((L.DIFF, r.POLY_DIFF_SPACE), (L.TAP, r.POLY_DIFF_SPACE), (L.LICON, r.LICON_GATE_SPACE))),
}
CASES = [(rule, side) for rule in RULES for side in ("inside", "past")]


def _found(r):
    return getattr(r, "reasons", None) or getattr(r, "rules", None) or {}


def _rule(tool, text):
    """The rule a report line names: KLayout's category, or the '(rule)' ending Magic's text."""
    return text if tool == "klayout" else text.rsplit("(", 1)[-1].rstrip(")")


@pytest.fixture(scope="module")
def layouts(gds_dir, work):
    return {"sandwich": (compose.sandwich(INV, gds_dir, work / "sandwich.gds"), f"sandwich_{INV}"),
            "array": (compose.array(gds_dir, work / "array.gds"), "array")}


@pytest.fixture(scope="module")
def planted(gds_dir, work):
    """(rule, side) -> tap | inv_1 with an island at the rule's spacing (inside) or one grid
    step under it (past) | tap."""
    out = {}
    for rule, side in CASES:
        layer, space, width, keep = RULES[rule]
        gap = round(space - (STEP if side == "past" else 0), 3)
        d = work / f"{rule}_{side}"
        d.mkdir(exist_ok=True)
        shutil.copy(gds_dir / f"{TAP.name}.gds", d)
        faults.spacing(gds_dir / f"{INV}.gds", INV, d / f"{INV}.gds", layer=layer, space=space,
                       width=width, gap=gap, keep=keep)
        out[rule, side] = compose.sandwich(INV, d, d / "sandwich.gds"), f"sandwich_{INV}", gap
    return out


@pytest.mark.parametrize("layout", ["sandwich", "array"])
@pytest.mark.parametrize("tool", list(TOOLS))
def test_clean(tool, layout, layouts, work):
    gds, top = layouts[layout]
    r = TOOLS[tool](gds, top, work / tool)
    assert r.count == 0, f"{tool} on {layout}: {r.count} errors {_found(r)}"


@pytest.mark.parametrize("rule,side", CASES)
@pytest.mark.parametrize("tool", list(TOOLS))
def test_spacing_limit(tool, rule, side, planted, work):
    gds, top, gap = planted[rule, side]
    r = TOOLS[tool](gds, top, work / f"{rule}_{side}" / tool)
    found = _found(r)
    print(f"{tool} {rule} gap {gap}: {r.count} errors {found}")
    if side == "inside":
        assert r.count == 0, f"{tool}: island at {gap} (= {rule}) flagged: {found}"
    else:
        assert r.count > 0 and {_rule(tool, k) for k in found} == {rule}, \
            f"{tool}: island at {gap} (< {rule}) gave {found}"
