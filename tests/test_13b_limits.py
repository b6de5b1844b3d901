"""Liberty limits: every output pin's max_capacitance is spec.yaml's rule, read back from the
committed files: no transition table of the pin exceeds max_transition at any slew up to it
for loads up to max_capacitance, and one step (spec max_capacitance_step) more would (unless
the limit is the last load index).  A limit one step high or one step low is caught."""
import pytest

from egret import spec
from egret.cells import CELLS
from egret.char import corners as cc, libparse as lp

LOGIC = [c for c in CELLS if c.logic]
STEP = float(spec.load()["liberty"]["max_capacitance_step"])
LIMIT = float(spec.load()["liberty"]["max_transition"])
EPS = 1e-9


def pins(cell, corner):
    lib = lp.read(cell.path(f"__{corner}.lib"))
    for o in cell.outputs:
        pin = lp.cell(lib, cell.name).one("pin", o)
        # a disable arc's transitions are scalar 0: the output goes to z, no slope to limit
        tables = [lp.table(t.one(k)) for t in pin.find("timing")
                  if t.attrs.get("timing_type") != "three_state_disable"
                  for k in ("rise_transition", "fall_transition")]
        yield o, float(pin.attrs["max_capacitance"]), tables


def worst(tables, load):
    return max(t.at(s, load) for t in tables for s in t.index_1 if s <= LIMIT + EPS)


def problems(cap, tables):
    """Why `cap` is not the rule's max_capacitance for these tables ([] when it is)."""
    out = []
    top = min(t.index_2[-1] for t in tables)
    if cap > top + EPS:
        out.append(f"{cap} beyond the last load index {top}")
    if worst(tables, cap) > LIMIT + EPS:
        out.append(f"transition {worst(tables, cap):.4f} ns > {LIMIT} at {cap} pF")
    if cap < top - EPS and worst(tables, cap + STEP) <= LIMIT + EPS:
        out.append(f"not tight: {cap + STEP} pF still within {LIMIT} ns")
    return out


CASES = [(c, k.name) for c in LOGIC for k in cc.CORNERS]


@pytest.mark.parametrize("cell,corner", CASES, ids=[f"{c.name}-{k}" for c, k in CASES])
def test_max_capacitance_is_the_rule(cell, corner):
    for o, cap, tables in pins(cell, corner):
        assert problems(cap, tables) == [], f"{cell.name}/{o} at {corner}"


def tight_case():
    """A (cap, tables) whose limit is set by max_transition, not by the last index."""
    for c, k in CASES:
        for _, cap, tables in pins(c, k):
            if cap < min(t.index_2[-1] for t in tables) - EPS:
                return cap, tables
    raise AssertionError("no pin is limited by max_transition: the step checks cannot be planted")


@pytest.mark.parametrize("delta,caught", [(STEP, True), (-STEP, True), (0.0, False)])
def test_one_step_off_is_caught(delta, caught):
    cap, tables = tight_case()
    assert bool(problems(cap + delta, tables)) == caught


def test_beyond_the_index_is_caught():
    cap, tables = tight_case()
    top = min(t.index_2[-1] for t in tables)
    assert any("last load index" in p for p in problems(top * 1.01, tables))
