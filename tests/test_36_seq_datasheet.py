"""Datasheet of every flip-flop (egret.cells.SEQUENTIAL, each case per cell) beside its hd
peer, and the flip-flops side by side.

Pages from two Liberty folders: the committed views, and stand-ins (hd's peer group under
each flop's name, as in test_31).  The page's own table: every figure the issue names is a
row with hd's figure and the ratio; the transistor count is the CDL's devices counted
here; the clock-load row is what `python -m egret.clockload` prints for the CDL; the two
energies per cycle are the page's formula applied to the page's own CLK, D and Q rows
(within their rounding); each ratio is ours / hd of the row.  Under the title, the cell's
<cell>.about.md verbatim where it exists, else nothing.  The side-by-side table: its
columns are SEQUENTIAL in order then the hd peer; its rows are SIDE_ROWS; every figure
is the one the column's own page shows (the peer's: this page's hd column), the 10% and
50% activity energies that page's formula within rounding.

Planted, each must fail: each row renamed away or its hd figure a dash, each formula
unstated, a CDL with a device removed, a CDL with a clock gate moved to the data net,
either energy total 1 aJ past the bound its rounding allows on either side (1 aJ inside
passes), a ratio 0.001 past its rounding range on either side (0.001 inside passes), a
Liberty with the CLK -> Q cell_rise halved (the page differs); an about file that the page
lacks, or a page with a description and no file; a side-by-side column removed, two
swapped, a flop without a Liberty (a ghost cell added to SEQUENTIAL), each side row
removed, a figure 0.01 off either way in each column, setup's rise and fall swapped, an
activity energy 1 aJ past its rounding bound on either side (1 aJ inside passes).
"""
import dataclasses
import re
import subprocess
import sys

import pytest

from egret import kit
from egret.cells import ROOT, SEQUENTIAL
from egret.views import datasheet, verilog
from test_31_seq_verilog import HD_LIB, group_span, halved

VIEWS = ROOT / "cells"
ROWS = ["Area (um^2)", "Transistors",
        "Gates on CLK / on its buffered copies; buffer transistors (egret.clockload)",
        "CLK capacitance (fF)", "D capacitance (fF)",
        "CLK to Q: delay, Q rise / fall (ps)", "Setup, D rise / fall (ps)",
        "Hold, D rise / fall (ps)", "Minimum pulse width, CLK high / low (ps)",
        "CLK internal energy, rise / fall (fJ)", "D internal energy, CLK low, rise / fall (fJ)",
        "CLK to Q: internal energy, Q rise / fall (fJ)",
        "Clock energy per cycle, D held (fJ)",
        "Energy per cycle, D toggling every cycle (fJ)", "Leakage, average (pW)"]
HELD, TOGGLING = ROWS[-3], ROWS[-2]
CLK_E, D_E, Q_E = ROWS[9], ROWS[10], ROWS[11]
SETUP, HOLD = ROWS[6], ROWS[7]
ACTIVITY = {"Energy per cycle, D activity 10% (fJ)": 0.1,
            "Energy per cycle, D activity 50% (fJ)": 0.5}
SIDE_ROWS = [*ROWS[:3], HELD, *ACTIVITY, *ROWS[5:8], ROWS[-1]]
SIDE_TITLE = "## Flip-flops side by side"
FORMULAS = ["Energy per cycle with D toggling every cycle = ",
            "E(a) = (clock energy per cycle, D held) + a x [(E(D rise) + E(D fall)) / 2 "
            "+ (E(Q rise) + E(Q fall)) / 2]"]
FIGURE_ROUNDING = 0.005   # every figure and ratio is shown to 2 decimals
# fJ: a total's own rounding plus its parts' (CLK 2 x 0.005; D and Q 2 x 0.005 / 2 each,
# times the activity)
SUM_ROUNDING = {HELD: 3 * FIGURE_ROUNDING, TOGGLING: 5 * FIGURE_ROUNDING}
INTEGER_ROWS = (ROWS[1], ROWS[2])
PEERS = list(dict.fromkeys(c.hd_peer for c in SEQUENTIAL))
COLUMNS = [c.name for c in SEQUENTIAL] + PEERS


def page(outdir, libdir, cell, cdl_dir=None, about_dir=None):
    (p,) = datasheet.build(outdir, libdir=libdir, cells=[cell], cdl_dir=cdl_dir,
                           about_dir=about_dir)
    return p.read_text()


def standins(work):
    """Liberty folder holding each flop's hd peer group under the flop's name, with hd's
    header."""
    text = kit.hd(HD_LIB).read_text()
    head = text[:text.index("\n    cell (") + 1]
    for c in SEQUENTIAL:
        s, e = group_span(text, text.index(f'cell ("{c.hd_peer}")'))
        lib = verilog.lib_file(work / "standins", c)
        lib.parent.mkdir(parents=True, exist_ok=True)
        lib.write_text(head + "    " + text[s:e].replace(c.hd_peer, c.name) + "\n}\n")
    return work / "standins"


@pytest.fixture(scope="module", params=SEQUENTIAL, ids=lambda c: c.name)
def cell(request):
    return request.param


@pytest.fixture(scope="module", params=["committed", "standin"])
def book(request, work):
    """(Liberty folder, {flop: its page's path}) of every flop of SEQUENTIAL."""
    if request.param == "committed":
        return VIEWS, {c.name: c.path(".md") for c in SEQUENTIAL}
    lib = standins(work)
    return lib, {p.stem: p for p in datasheet.build(work / "ds_standin", libdir=lib,
                                                    cells=SEQUENTIAL)}


@pytest.fixture(scope="module")
def sheet(book, cell):
    return book[1][cell.name].read_text()


def split(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def numbers(c):
    return None if c == "-" else [float(x) for x in c.split(" / ")]


def rows(text):
    """{label: (ours, hd, ratio)} of the page's own table, each a list of numbers (or None)."""
    out = {}
    for line in text.split(SIDE_TITLE)[0].splitlines():
        cells = split(line)
        if line.startswith("|") and len(cells) == 4 and cells[0] not in ("Figure", "---"):
            out[cells[0]] = tuple(numbers(c) for c in cells[1:])
    return out


def side(text):
    """(column names, {label: [figure per column, a list of numbers]}) of the side-by-side
    table ([], {} without one)."""
    if SIDE_TITLE not in text:
        return [], {}
    lines = [ln for ln in text.split(SIDE_TITLE)[1].splitlines() if ln.startswith("|")]
    table = {}
    for ln in lines[2:]:
        cells = split(ln)
        table[cells[0]] = [numbers(c) for c in cells[1:]]
    return split(lines[0])[1:], table


def test_committed_equals_regenerated(cell, work):
    assert page(work / "ds", VIEWS, cell) == cell.path(".md").read_text()


def missing(text):
    """Rows the issue names that the page lacks, or shows without hd's figure; each formula
    the page does not state."""
    got = rows(text)
    out = [r for r in ROWS if r not in got or got[r][1] is None]
    return out + [f for f in FORMULAS if f not in text]


def test_every_figure_is_a_row(sheet):
    assert missing(sheet) == []


@pytest.mark.parametrize("kind", ["row", "hd"])
@pytest.mark.parametrize("row", ROWS)
def test_missing_row_planted(sheet, row, kind):
    """Planted: the page with one row renamed away, or with its hd figure a dash."""
    line = next(ln for ln in sheet.splitlines() if ln.startswith(f"| {row} |"))
    cells = line.split("|")
    if kind == "row":
        cells[1] = " other "
    else:
        cells[3] = " - "
    assert missing(sheet.replace(line, "|".join(cells))) == [row]


@pytest.mark.parametrize("formula", FORMULAS, ids=["toggling", "activity"])
def test_missing_formula_planted(sheet, formula):
    assert missing(sheet.replace(formula, "")) == [formula]


def devices(path, name):
    """Transistor cards of subckt `name`, counted here (X or M cards with a fet model)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.SUBCKT {name}\b.*?^\.ENDS", text, re.M | re.S | re.I)[0]
    return sum(1 for ln in body.splitlines() if re.match(r"^[XM]\S*\s.*fet", ln, re.I))


def test_transistor_count(sheet, cell):
    assert rows(sheet)["Transistors"][0] == [devices(cell.path(".cdl"), cell.name)]


def test_transistor_count_planted(cell, work):
    """Planted: a CDL with its last device removed gives another count."""
    cdl = cell.path(".cdl")
    d = work / "cdl_less" / cell.name
    d.mkdir(parents=True, exist_ok=True)
    lines = cdl.read_text().splitlines()
    last = max(i for i, ln in enumerate(lines) if re.match(r"^[XM]\S*\s.*fet", ln, re.I))
    (d / cdl.name).write_text("\n".join(lines[:last] + lines[last + 1:]) + "\n")
    text = page(work / "ds_less", standins(work), cell, cdl_dir=d)
    assert rows(text)["Transistors"][0] != [devices(cdl, cell.name)]


def script_row(path, name):
    """(CLK, copies, buffer) that `python -m egret.clockload` prints for cell `name`."""
    out = subprocess.run([sys.executable, "-m", "egret.clockload", str(path)], check=True,
                         capture_output=True, text=True, cwd=ROOT).stdout
    (line,) = [ln for ln in out.splitlines() if ln.split()[:1] == [name]]
    return [float(x) for x in line.split()[1:4]]        # CLK, copies, buffer (then the file)


def test_clock_load_is_the_script(sheet, cell):
    assert rows(sheet)[ROWS[2]][0] == script_row(cell.path(".cdl"), cell.name)


def clock_gate_moved(text, cell):
    """The CDL text with the gate of its last transistor gated by the clock moved to the
    data pin's net."""
    lines = text.splitlines()
    i = max(k for k, ln in enumerate(lines)
            if re.match(r"^[XM]\S*\s.*fet", ln, re.I) and ln.split()[2] == cell.clock)
    w = lines[i].split()
    lines[i] = " ".join(w[:2] + [verilog.data_pin(cell)] + w[3:])
    return "\n".join(lines) + "\n"


def test_clock_load_planted(cell, work):
    """Planted: a clock gate of the cell moved to the data net; the page written from that
    CDL no longer shows the script's count for the committed CDL."""
    cdl = cell.path(".cdl")
    d = work / "cdl_rewired" / cell.name
    d.mkdir(parents=True, exist_ok=True)
    (d / cdl.name).write_text(clock_gate_moved(cdl.read_text(), cell))
    text = page(work / "ds_rewired", standins(work), cell, cdl_dir=d)
    assert rows(text)[ROWS[2]][0] != script_row(cdl, cell.name)


def sums_off(table):
    """[(row, column, page's total - the formula of the page's rows)] past the rounding."""
    bad = []
    for col in (0, 1):
        clk, d, q = (table[r][col] for r in (CLK_E, D_E, Q_E))
        want = {HELD: sum(clk), TOGGLING: sum(clk) + sum(d) / 2 + sum(q) / 2}
        for r, w in want.items():
            if abs(table[r][col][0] - w) > SUM_ROUNDING[r]:
                bad.append((r, col, table[r][col][0] - w))
    return bad


def test_energy_sums(sheet):
    assert sums_off(rows(sheet)) == []


@pytest.mark.parametrize("row", [HELD, TOGGLING])
@pytest.mark.parametrize("side_", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_energy_sums_planted(sheet, row, side_, past):
    """Planted: our total moved 0.001 fJ past (fails) or inside (passes) the bound its
    rounding allows, on each side of the formula."""
    table = rows(sheet)
    clk, d, q = (table[r][0] for r in (CLK_E, D_E, Q_E))
    exact = sum(clk) if row == HELD else sum(clk) + sum(d) / 2 + sum(q) / 2
    moved = exact + side_ * (SUM_ROUNDING[row] + (0.001 if past else -0.001))
    table[row] = ([moved], table[row][1], table[row][2])
    assert (sums_off(table) == []) != past


def ratio_range(x, y, h):
    """(lowest, highest) ratio of two figures shown as x and y, each rounded by h."""
    r = [(x + a) / (y + b) for a in (-h, h) for b in (-h, h)]
    return min(r), max(r)


def ratios_off(table):
    """[(row, ours, hd, ratio)] whose ratio is not ours / hd to 2 decimals, allowing for
    the rounding of the figures shown (integers are exact)."""
    bad = []
    for r, (a, b, q) in table.items():
        for x, y, z in zip(a, b, q or []):
            h = 0 if x == int(x) and y == int(y) and r in INTEGER_ROWS else FIGURE_ROUNDING
            lo, hi = ratio_range(x, y, h)
            if not lo - FIGURE_ROUNDING <= z <= hi + FIGURE_ROUNDING:
                bad.append((r, x, y, z))
    return bad


def test_ratios(sheet):
    assert ratios_off(rows(sheet)) == []


@pytest.mark.parametrize("off,ok", [(0.001, False), (-0.001, True)], ids=["past", "inside"])
@pytest.mark.parametrize("side_", [1, -1], ids=["high", "low"])
def test_ratios_planted(sheet, off, ok, side_):
    """Planted: the CLK -> Q rise ratio moved just past (fails) or just inside (passes)
    the range the rounding allows, on each side."""
    table = rows(sheet)
    r = ROWS[5]
    a, b, q = table[r]
    lo, hi = ratio_range(a[0], b[0], FIGURE_ROUNDING)
    z = hi + FIGURE_ROUNDING + off if side_ > 0 else lo - FIGURE_ROUNDING - off
    table[r] = (a, b, [z, q[1]])
    assert (ratios_off(table) == []) == ok


def test_halved_clk_to_q_changes_the_page(cell, work):
    """Planted: the committed page against one from a Liberty whose CLK -> Q cell_rise
    is halved: the delay row differs."""
    alt = work / "halved" / cell.name
    lib = verilog.lib_file(alt, cell)
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(halved(verilog.lib_file(VIEWS, cell).read_text(), "Q", "rising_edge",
                          "cell_rise"))
    text = page(work / "ds_halved", alt, cell)
    assert text != cell.path(".md").read_text()
    assert rows(text)[ROWS[5]][0] != rows(cell.path(".md").read_text())[ROWS[5]][0]


# -- the description under the title --------------------------------------------------------

def about_off(text, cell, want):
    """Whether what stands between the page's title and its Function line is not `want`
    (an about file's text, its trailing whitespace dropped; '' for none)."""
    head = f"# {cell.name}\n\n" + (f"{want}\n\n" if want else "")
    return not text.startswith(head + "Function: ")


def committed_about(cell):
    p = cell.dir / f"{cell.name}.about.md"
    return p.read_text().rstrip() if p.is_file() else ""


def test_about_under_title(sheet, cell):
    assert not about_off(sheet, cell, committed_about(cell))


def test_about_planted(cell, work):
    """Planted: a page from an about file checked as if there were none, and a page
    without one checked against that file's text: both fail; each against its own
    passes."""
    given, empty = work / "about" / cell.name, work / "about_none"
    given.mkdir(parents=True, exist_ok=True)
    empty.mkdir(parents=True, exist_ok=True)
    text = "A planted description: a reconstruction.\n\nIts second paragraph.\n"
    (given / f"{cell.name}.about.md").write_text(text)
    libdir = standins(work)
    with_it = page(work / "ds_about", libdir, cell, about_dir=given)
    without = page(work / "ds_about_none", libdir, cell, about_dir=empty)
    want = text.rstrip()
    assert not about_off(with_it, cell, want) and about_off(with_it, cell, "")
    assert not about_off(without, cell, "") and about_off(without, cell, want)


# -- flip-flops side by side ----------------------------------------------------------------

def columns_off(names, want=None):
    """What differs between the side-by-side columns and SEQUENTIAL then the hd peers:
    ['missing X', 'extra X'] or ['order'] (none: [])."""
    want = COLUMNS if want is None else want
    out = [f"missing {n}" for n in want if n not in names]
    out += [f"extra {n}" for n in names if n not in want]
    return out or ([] if names == want else ["order"])


def test_side_columns(sheet):
    assert columns_off(side(sheet)[0]) == []


@pytest.mark.parametrize("k", range(len(COLUMNS)), ids=COLUMNS)
def test_side_column_removed_planted(sheet, k):
    """Planted: column k cut from the header."""
    names = side(sheet)[0]
    assert columns_off(names[:k] + names[k + 1:]) == [f"missing {COLUMNS[k]}"]


def test_side_columns_swapped_planted(sheet):
    names = side(sheet)[0]
    assert columns_off([names[1], names[0], *names[2:]]) == ["order"]


def test_side_ghost_flop_planted(cell, work, monkeypatch):
    """Planted: a flop added to SEQUENTIAL with no Liberty: the page says so and its
    columns miss it."""
    ghost = dataclasses.replace(cell, name="egret_sc__ghost_1", family="ghost")
    monkeypatch.setattr(datasheet, "SEQUENTIAL", [*SEQUENTIAL, ghost])
    text = page(work / "ds_ghost", standins(work), cell)
    assert f"Liberty yet: {ghost.name}." in text
    assert columns_off(side(text)[0], [*COLUMNS[:len(SEQUENTIAL)], ghost.name, *PEERS]) \
        == [f"missing {ghost.name}"]


def side_rows_off(table):
    return [] if list(table) == SIDE_ROWS else [r for r in SIDE_ROWS if r not in table] \
        or ["order"]


def test_side_rows(sheet):
    assert side_rows_off(side(sheet)[1]) == []


@pytest.mark.parametrize("row", SIDE_ROWS)
def test_side_row_removed_planted(sheet, row):
    table = side(sheet)[1]
    del table[row]
    assert side_rows_off(table) == [row]


def side_off(names, table, own, pages):
    """[(row, column, shown, wanted)] where the side-by-side table is not the column's own
    page (a flop's: its page's ours column; the peer's: this page's hd column), or an
    activity energy is further than its rounding from that page's formula."""
    bad = []
    for i, n in enumerate(names):
        src, col = (rows(pages[n]), 0) if n in pages else (own, 1)
        for r, vals in table.items():
            if r in ACTIVITY:
                a = ACTIVITY[r]
                clk, d, q = (src[k][col] for k in (CLK_E, D_E, Q_E))
                want = sum(clk) + a * (sum(d) / 2 + sum(q) / 2)
                if abs(vals[i][0] - want) > FIGURE_ROUNDING * (3 + 2 * a):
                    bad.append((r, n, vals[i], want))
            elif vals[i] != src[r][col]:
                bad.append((r, n, vals[i], src[r][col]))
    return bad


def own_pages(book):
    return {n: p.read_text() for n, p in book[1].items()}


def test_side_figures(sheet, book):
    assert side_off(*side(sheet), rows(sheet), own_pages(book)) == []


@pytest.mark.parametrize("off", [0.01, -0.01], ids=["up", "down"])
@pytest.mark.parametrize("row", [ROWS[0], HOLD], ids=["area", "hold"])
@pytest.mark.parametrize("k", range(len(COLUMNS)), ids=COLUMNS)
def test_side_figure_off_planted(sheet, book, k, row, off):
    """Planted: one figure of column k shown 0.01 off either way."""
    names, table = side(sheet)
    table[row][k] = [table[row][k][0] + off, *table[row][k][1:]]
    assert [(r, n) for r, n, *_ in side_off(names, table, rows(sheet), own_pages(book))] \
        == [(row, names[k])]


def test_side_setup_swapped_planted(sheet, book):
    """Planted: the first column's setup rise and fall swapped."""
    names, table = side(sheet)
    r = SETUP
    table[r][0] = table[r][0][::-1]
    assert [(x, n) for x, n, *_ in side_off(names, table, rows(sheet), own_pages(book))] \
        == [(r, names[0])]


@pytest.mark.parametrize("row", list(ACTIVITY))
@pytest.mark.parametrize("side_", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_side_activity_planted(sheet, book, row, side_, past):
    """Planted: the page's own activity energy moved 0.001 fJ past (fails) or inside
    (passes) the bound the rounding allows, on each side of the formula."""
    names, table = side(sheet)
    own = rows(sheet)
    k, a = names.index(own_name(sheet)), ACTIVITY[row]
    clk, d, q = (own[r][0] for r in (CLK_E, D_E, Q_E))
    exact = sum(clk) + a * (sum(d) / 2 + sum(q) / 2)
    bound = FIGURE_ROUNDING * (3 + 2 * a)
    table[row][k] = [exact + side_ * (bound + (0.001 if past else -0.001))]
    assert (side_off(names, table, own, own_pages(book)) == []) != past


def own_name(text):
    return text.splitlines()[0].removeprefix("# ")
