"""The row split: the committed sweep (cells/inv/row_split.md) is what the sweep gives now,
its choice is the split the row uses (egret/tech/row.py, spec.yaml), and a chosen ratio over
the goal stands in UNMET.md.  A report with a ratio 1.1% off, a changed DRC verdict or another
choice is caught; 0.9% off is not."""
import pytest

from egret import spec
from egret.cells import ROOT
from egret.char import split
from egret.tech import row

REL = 0.01      # a ratio of the regenerated sweep may differ by 1%


@pytest.fixture(scope="module")
def fresh(work):
    return split.report(split.sweep(work / "sweep"))


def mismatches(committed, new):
    """[(candidate, committed row, new row)] beyond REL, or with a changed DRC verdict."""
    a, b = split.parse(committed), split.parse(new)
    bad = [(k, a.get(k), b.get(k)) for k in set(a) ^ set(b)]
    for k in set(a) & set(b):
        if (a[k] is None) != (b[k] is None):
            bad.append((k, a[k], b[k]))
        elif a[k] and any(abs(x - y) > REL * abs(x) + 1e-9 for x, y in zip(a[k], b[k])):
            bad.append((k, a[k], b[k]))
    return bad


def chosen(text):
    rows = [line for line in text.splitlines() if "**chosen**" in line]
    assert len(rows) == 1
    n, p = (float(x) for x in rows[0].split("|")[1:3])
    return n, p


def test_committed_equals_regenerated(fresh):
    assert mismatches(split.REPORT.read_text(), fresh) == []


def test_choice_is_the_rows_split():
    n, p = chosen(split.REPORT.read_text())
    assert (n, p) == (row.NFET_W, row.PFET_W)
    s = spec.load()["row"]["split"]
    assert (s["nfet_w"], s["pfet_w"]) == (n, p)


def test_choice_is_the_least_worst():
    rows = split.parse(split.REPORT.read_text())
    worst = {k: max(v) for k, v in rows.items() if v}
    assert min(worst, key=worst.get) == chosen(split.REPORT.read_text())


def test_unmet_lists_a_missed_goal():
    worst = max(split.parse(split.REPORT.read_text())[(row.NFET_W, row.PFET_W)])
    listed = "row split" in (ROOT / "UNMET.md").read_text()
    assert listed == (worst > split.GOAL), f"worst ratio {worst}, UNMET.md row: {listed}"


def scaled(text, f):
    """The report with the chosen row's first ratio scaled by f."""
    line = next(x for x in text.splitlines() if "**chosen**" in x)
    cells = line.split("|")
    cells[4] = f" {float(cells[4]) * f:.6f} "
    return text.replace(line, "|".join(cells))


@pytest.mark.parametrize("f,caught", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_ratio_just_past_the_tolerance(f, caught):
    text = split.REPORT.read_text()
    assert bool(mismatches(text, scaled(text, f))) == caught


def test_changed_drc_verdict_is_caught():
    text = split.REPORT.read_text()
    line = next(x for x in text.splitlines() if "**chosen**" in x)
    n, p = line.split("|")[1:3]
    bad = f"|{n}|{p}| 2 | " + " | ".join(["-"] * (len(split.CORNERS) * len(split.FIGS) + 1)) + " |"
    assert mismatches(text, text.replace(line, bad)) != []
