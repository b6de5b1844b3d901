"""Independent bench of every flip-flop's power (egret.cells.SEQUENTIAL, each case and
fixture per cell): its committed Liberty at every spec.yaml corner, and the energies and
leakage of its datasheet, against the plain SPICE decks of its form
(tests/cases/bench/dff/ dpower, qpower, leak and cycle, run by tests/plainseq.py)
that share no code with egret/char, on the R+C extraction of the cell's layout.  The
Liberty convention (egret/char/seq.py): an edge's internal energy is what VPWR gives over
its window less the leakage of the state after it and, where Q swings, less half C V^2
of the load; Q's (related to CLK) is the CLK rise that moves Q less the same CLK rise
with D held (the mean of D = 0 and D = 1, as CLK's rise_power is).

Figures, each within LIMIT of its deck or within its floor where that is larger:
- D's rise_power and fall_power of each `when` group ("!CLK", "CLK") at D's first and
  last slew and VIEW_SLEW;
- Q's rise_power and fall_power related to CLK at the table's four corners and the
  datasheet point (VIEW_SLEW, VIEW_LOAD);
- leakage_power of each (CLK, D, Q) state, its `when` read as the state, and
  cell_leakage_power against the mean of the eight;
- on the datasheet (tt, VIEW_*): D's internal energies (the mean of its two groups), Q's,
  the clock energy per cycle with D held and the energy per cycle with D toggling every
  cycle against the cycle deck's supply energy a cycle at spec.yaml's flop period, less
  the leakage (the eight states' mean: 1e-4 of the figure) and, toggling, less the load's
  C V^2 / 2 a cycle -- D moving while CLK is low and, a second figure, while it is high
  (FLOP_NOTE does not say which); the average leakage; and, in the cell's column of the
  flops side by side, the energy per cycle at 10% and 50% D activity against the decks'
  held + a x (toggling with D moving while CLK is low - held).

Floors.  An edge's energy is defined only up to the slow tail its window cuts off: the
cell's nodes settle through subthreshold currents that decay as 1/t, so what a window
holds grows with its length -- on D's edges by up to 0.045 fJ from 1 ns to 3 ns past the
ramp, 0.11 fJ to 10 ns (ss) -- and an edge 0.5 ns earlier adds 0.04-0.13 fJ of its own
tail.  Every energy figure is held to FLOOR_E where LIMIT of it is less (D's rise with
CLK high: 0.2-0.9 fJ at fast slews).  dpower measures the 1-3 ns tail of every D edge on
each run, and a test holds it under FLOOR_E (planted: a floor 1% under the largest tail
fails, 1% over passes).  Leakage has no floor: every state is >= 0.15 nW, the deck reads
its current to 1 fA (1e-5 of it) 100 us after its last edge (1 ms moves it < 0.4%).

Planted copies, each must fail where planted and only there: every figure moved just
past its limit (x1.11 / x0.89, or the deck +-1.1 floor) and just inside (x1.09 / x0.91,
+-0.9 floor) passes; D's two `when` groups exchanged; Q's rise and fall power
exchanged; the leakage states with Q (and with D) read the other way; the ss leakage in
the ff file; a `when` or related_pin wrong; each of the page's figures moved just past
and just inside (x1.11 ... x0.91), or its row missing.  egret.char is used to read the Liberty (libparse)
and the datasheet point (corners) only.
"""
import re

import pytest

import kitcal
import libplant as plant
import plainseq as ps
import test_32_seq_independent as t32
from egret import spec
from egret.cells import SEQUENTIAL
from egret.char import corners as cc, libparse as lp
from egret.signoff import extract

CORNERS, TT, SS, FF = t32.CORNERS, t32.TT, t32.SS, t32.FF
LIMIT = t32.LIMIT
FLOOR_E = 0.1e-15     # J, see the module's text
CLK, D, Q = t32.CLK, t32.D, t32.Q
PINS = (CLK, D, Q)
EDGES = ("rise", "fall")
WHEN = {"!CLK": 0, "CLK": 1}          # D's groups: CLK's level
STATES = tuple((c, d, q) for c in (1, 0) for d in (1, 0) for q in (1, 0))
PAGE_CORNER = cc.VIEW_CORNER
PAGE = {"d": f"{D} internal energy, {CLK} low, rise / fall (fJ)",
        "q": f"{CLK} to {Q}: internal energy, {Q} rise / fall (fJ)",
        "held": f"Clock energy per cycle, {D} held (fJ)",
        "toggling": f"Energy per cycle, {D} toggling every cycle (fJ)",
        "leak": "Leakage, average (pW)",
        "act10": f"Energy per cycle, {D} activity 10% (fJ)",
        "act50": f"Energy per cycle, {D} activity 50% (fJ)"}
PAGE_UNIT = {"d": 1e-15, "q": 1e-15, "held": 1e-15, "toggling": 1e-15, "leak": 1e-12,
             "act10": 1e-15, "act50": 1e-15}
ACTIVITY = {"act10": 0.10, "act50": 0.50}     # the side-by-side table's D activities
# (page row, which of its figures): D and Q by edge; the toggling figure twice, against D
# moving while CLK is low and while it is high
# and the side-by-side table's activity energies, in the cell's own column
PAGE_ROWS = (("d", "rise"), ("d", "fall"), ("q", "rise"), ("q", "fall"), ("held", ""),
             ("toggling", "CLK low"), ("toggling", "CLK high"), ("leak", ""),
             ("act10", ""), ("act50", ""))


def vdd(corner):
    return float(spec.corners()[corner]["vdd"])


def when_text(state):
    return "&".join(p if v else f"!{p}" for p, v in zip(PINS, state))


def state_of(when):
    """(CLK, D, Q) levels of a `when` that names each of the three once, else None."""
    terms = (when or "").replace(" ", "").split("&")
    got = {t.lstrip("!"): int(not t.startswith("!")) for t in terms}
    if len(terms) != 3 or set(got) != set(PINS):
        return None
    return tuple(got[p] for p in PINS)


# -- where the decks measure -----------------------------------------------------------------

def d_groups(c):
    return c.one("pin", D).find("internal_power")


def q_groups(c):
    return [(n, g) for n, g in enumerate(c.one("pin", Q).find("internal_power"))
            if g.attrs.get("related_pin") == CLK]


def points(cell, path):
    """plainseq.Points of the committed tt Liberty: D's slews (first, VIEW_SLEW, last), Q's
    table corners and the datasheet point, the eight states, the datasheet's cycle."""
    lib = lp.read(path)
    c = lp.cell(lib, cell.name)
    ds = t32.index(lib, d_groups(c)[0].one("rise_power"))["rel"]
    (_, g), = q_groups(c)
    q = t32.index(lib, g.one("rise_power"))
    period = float(spec.load()["flop"]["period"])
    corners = tuple((a, b) for a in t32.ends(q["rel"]) for b in t32.ends(q["load"]))
    return ps.Points(clkq=(), setuphold=(), mpw=(), energy=(), cload=cc.VIEW_LOAD,
                     qpower=corners + ((cc.VIEW_SLEW, cc.VIEW_LOAD),),
                     dpower=(ds[0], cc.VIEW_SLEW, ds[-1]), leak=STATES,
                     cycle=((cc.VIEW_SLEW, cc.VIEW_LOAD, period),))


@pytest.fixture(scope="module", params=SEQUENTIAL, ids=lambda c: c.name)
def cell(request):
    """Each flip-flop in turn: every fixture below is its own."""
    return request.param


@pytest.fixture(scope="module")
def netlist(cell, gds_dir, work):
    """The R+C extraction of the cell's layout."""
    return extract.extract(gds_dir / f"{cell.name}.gds", cell.name,
                           work / cell.name / "extract", cell)


@pytest.fixture(scope="module")
def pts(cell):
    return points(cell, t32.committed(cell, TT))


@pytest.fixture(scope="module")
def decks(cell, netlist, pts, work):
    """{corner: {measure: [SI per point]}}; the cycle deck at the datasheet's corner only."""
    return ps.run(cell, netlist, pts, work / cell.name / "bench",
                  only={"cycle": [PAGE_CORNER]})


# -- the decks' figures in the Liberty's convention (SI) ----------------------------------

def leak(meas, state):
    return meas["leakage"][STATES.index(state)]


def d_energy(meas, k, edge, clk):
    """D's `edge` with CLK at `clk`, less the leakage of the state after it (Q = 0)."""
    after = (clk, int(edge == "rise"), 0)
    return meas[f"d_{edge}_clk{clk}_w1"][k] - leak(meas, after) * meas["d_w1"][k]


def q_energy(meas, k, edge, load, v):
    """The CLK rise that moves Q to `edge`'s level, less its leakage and C V^2 / 2, less
    the same rise with D held (the mean of D = 0 and D = 1, each less its leakage)."""
    w, up = meas["q_w"][k], edge == "rise"
    held = "held_rise" if up else "held_rise2"      # the rise at the same time
    moved = meas[f"q_{edge}_clk"][k] - leak(meas, (1, int(up), int(up))) * w
    ref = sum(meas[f"{held}_d{d}"][k] - leak(meas, (1, d, d)) * w for d in (0, 1)) / 2
    return moved - load * 1e-12 * v * v / 2 - ref


def tails(meas):
    """J: what dpower's longer window holds beyond its first, every D edge and point."""
    return [abs(meas[f"d_{e}_clk{c}_w2"][k] - meas[f"d_{e}_clk{c}_w1"][k])
            for e in EDGES for c in (0, 1) for k in range(len(meas["d_w1"]))]


def cycle_energies(meas, v, load):
    """J per cycle (held, toggling with D moving while CLK is low, while high), less the
    leakage (the states' mean) and, toggling, the load's C V^2 / 2 a cycle."""
    t = meas["cycle_period"][0]
    leak_e = sum(meas["leakage"]) / len(STATES) * t
    sw = load * 1e-12 * v * v / 2
    held = (meas["cycle_held_d0"][0] + meas["cycle_held_d1"][0]) / 2 - leak_e
    return (held, meas["cycle_toggle_low"][0] - leak_e - sw,
            meas["cycle_toggle_high"][0] - leak_e - sw)


# -- rows ----------------------------------------------------------------------------------

Row = t32.Row


def rows_d(lib, c, u, meas, pts):
    out = []
    for n, g in enumerate(d_groups(c)):
        clk = WHEN.get(g.attrs.get("when"))
        if clk is None:
            continue
        for k, s in enumerate(pts.dpower):
            at = {"rel": s}
            out += [Row(f"{D} {e}_power when {g.attrs['when']}", (s,),
                        t32.lookup(lib, g.one(f"{e}_power"), at) * u["energy"],
                        d_energy(meas, k, e, clk), "energy", FLOOR_E,
                        (D, "internal_power", n, (f"{e}_power",), at)) for e in EDGES]
    return out


def rows_q(lib, c, u, meas, pts, v):
    g = q_groups(c)
    if len(g) != 1:
        return []
    (n, g), = g
    cap = float(c.one("pin", Q).attrs.get("capacitance", 0.0))
    out = []
    for k, (s, ld) in enumerate(pts.qpower):
        at = {"rel": s, "load": ld + cap}
        out += [Row(f"{Q} {e}_power", (s, ld), t32.lookup(lib, g.one(f"{e}_power"), at)
                    * u["energy"], q_energy(meas, k, e, ld, v), "energy", FLOOR_E,
                    (Q, "internal_power", n, (f"{e}_power",), at)) for e in EDGES]
    return out


def rows_leak(c, u, meas):
    out = []
    for g in c.find("leakage_power"):
        st = state_of(g.attrs.get("when"))
        if st is not None:
            out.append(Row(f"leakage {when_text(st)}", (), float(g.attrs["value"]) * u["leak"],
                           leak(meas, st), "leak"))
    if "cell_leakage_power" in c.attrs:
        out.append(Row("cell_leakage_power", (), float(c.attrs["cell_leakage_power"])
                       * u["leak"], sum(meas["leakage"]) / len(STATES), "leak"))
    return out


def structure(c):
    """[(fact, where, in the file, what the decks saw)] the file does not say."""
    bad = []
    whens = [g.attrs.get("when") for g in d_groups(c)]
    if sorted(whens, key=str) != sorted(WHEN):
        bad.append(("when", D, tuple(whens), tuple(WHEN)))
    q = c.one("pin", Q).find("internal_power")
    got = [(g.attrs.get("related_pin"), g.attrs.get("when")) for g in q]
    if got != [(CLK, None)]:
        bad.append(("internal_power", Q, tuple(got), ((CLK, None),)))
    states = [state_of(g.attrs.get("when")) for g in c.find("leakage_power")]
    if sorted(states, key=str) != sorted(STATES, key=str):
        bad.append(("leakage when", "", tuple(g.attrs.get("when")
                                              for g in c.find("leakage_power")), STATES))
    return bad


WANT = ({f"{D} {e}_power when {w}" for e in EDGES for w in WHEN}
        | {f"{Q} {e}_power" for e in EDGES}
        | {f"leakage {when_text(s)}" for s in STATES} | {"cell_leakage_power"})


def compare(cell, path, corner, meas, pts):
    """(rows, problems) of Liberty `path` against the decks of `corner`."""
    lib = lp.read(path)
    c, u = lp.cell(lib, cell.name), t32.units(lib)
    rows = (rows_d(lib, c, u, meas, pts) + rows_q(lib, c, u, meas, pts, vdd(corner))
            + rows_leak(c, u, meas))
    bad = [r.key for r in rows if r.bad()] + structure(c)
    bad += [("no figure", n) for n in sorted(WANT - {r.name for r in rows})]
    return rows, bad


def misses(cell, path, corner, meas, pts):
    return compare(cell, path, corner, meas, pts)[1]


# -- the datasheet -------------------------------------------------------------------------

def page_cells(text, name):
    """[(line, its cells, the index of `name`'s column)] of every table row, each table's
    column found by its header ("| Figure | <cell> | ...")."""
    out, col = [], None
    for line in text.splitlines():
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) < 2 or set(cells[0]) <= set("-"):
            continue
        if cells[0] == "Figure":
            col = cells.index(name) if name in cells else None
        elif col is not None:
            out.append((line, cells, col))
    return out


def page_figures(text, name):
    """{label: [numbers of cell `name`'s column]}, from the first row of each label: the
    cell's own table; a later table repeating a label (the flops side by side) adds only
    the labels the first lacks (its activity energies), and set_page edits the same row."""
    out = {}
    for _, cells, col in page_cells(text, name):
        if cells[0] not in out:
            out[cells[0]] = [float(x) for x in re.findall(r"-?\d+\.?\d*", cells[col])]
    return out


def page_name(key, part):
    return f"page {key} {part}".strip()


def page_deck(meas, pts):
    """{(page row, figure): SI} of the decks at the datasheet's corner and point."""
    v, k = vdd(PAGE_CORNER), pts.dpower.index(cc.VIEW_SLEW)
    kq = pts.qpower.index((cc.VIEW_SLEW, cc.VIEW_LOAD))
    held, low, high = cycle_energies(meas, v, cc.VIEW_LOAD)
    deck = {("d", e): d_energy(meas, k, e, 0) for e in EDGES}     # the page's "CLK low"
    deck |= {("q", e): q_energy(meas, kq, e, cc.VIEW_LOAD, v) for e in EDGES}
    deck |= {(k, ""): held + a * (low - held) for k, a in ACTIVITY.items()}
    return deck | {("held", ""): held, ("toggling", "CLK low"): low,
                   ("toggling", "CLK high"): high,
                   ("leak", ""): sum(meas["leakage"]) / len(STATES)}


def page_rows(cell, text, meas, pts):
    """The page's energies and leakage against the decks."""
    fig, deck, out = page_figures(text, cell.name), page_deck(meas, pts), []
    for key, part in PAGE_ROWS:
        nums = fig.get(PAGE[key], [])
        i = EDGES.index(part) if part in EDGES else 0
        if i < len(nums):
            out.append(Row(page_name(key, part), (), nums[i] * PAGE_UNIT[key],
                           deck[(key, part)], "leak" if key == "leak" else "energy",
                           0.0 if key == "leak" else FLOOR_E))
    return out


def page_misses(cell, text, meas, pts):
    rows = page_rows(cell, text, meas, pts)
    want = {page_name(*r) for r in PAGE_ROWS}
    return ([r.key for r in rows if r.bad()]
            + [("no figure", n) for n in sorted(want - {r.name for r in rows})])


def page_formula(cell, lib_path):
    """J: FLOP_NOTE's toggling sum with D's "!CLK" group alone (what D moving costs at
    either CLK level: while CLK is high the master takes the new D at CLK's fall)."""
    lib = lp.read(lib_path)
    c, u = lp.cell(lib, cell.name), t32.units(lib)
    at = {"rel": cc.VIEW_SLEW}
    e = {(p, x): t32.lookup(lib, g.one(f"{x}_power"), a) * u["energy"]
         for p, g, a in ((CLK, t32.power(c)[0], at),
                         (D, next(g for g in d_groups(c) if g.attrs.get("when") == "!CLK"), at),
                         (Q, q_groups(c)[0][1], {"rel": cc.VIEW_SLEW, "load": cc.VIEW_LOAD}))
         for x in EDGES}
    return (e[(CLK, "rise")] + e[(CLK, "fall")] + (e[(D, "rise")] + e[(D, "fall")]) / 2
            + (e[(Q, "rise")] + e[(Q, "fall")]) / 2)


# -- planting ------------------------------------------------------------------------------

def moved(cell, path, row, rows, si, u):
    """Text of `path` with row's figure at SI value `si`."""
    text = path.read_text()
    want = si / u[row.unit]
    if row.table is not None:
        return t32.set_figure(cell, text, row, rows, want)
    entry = ("cell_leakage_power" if row.name == "cell_leakage_power"
             else f"leakage[{row.name.split(' ', 1)[1]}]")
    s, e = plant.scalar_span(text, entry)
    return text[:s] + f"{want:.10g}" + text[e:]


def new_misses(work, cell, name, text, base, meas, pts, corner=TT):
    got = misses(cell, t32.planted(work, cell, name, text, corner), corner, meas, pts)
    return set(got) - set(base)


def only_there(work, cell, name, text, base, meas, pts, need, prefix):
    """Planted `text` misses every key of `need` (whether or not the committed file did)
    and differs from the committed file's misses only in figures named `prefix`."""
    got = set(misses(cell, t32.planted(work, cell, name, text), TT, meas, pts))
    mine = {k for k in got | set(base) if k[0].startswith(prefix)}
    assert need and need <= got, (need, got)
    assert got - mine == set(base) - mine, (got, base)


def apart(a, b):
    """Two deck figures a 10% check can tell apart (more than twice LIMIT between them)."""
    return abs(a - b) > 2 * LIMIT * max(abs(a), abs(b))


# -- tests ---------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_plain_decks(cell, decks, pts, corner):
    path = t32.committed(cell, corner)
    rows, bad = compare(cell, path, corner, decks[corner], pts)
    print("\n" + t32.rows_text(rows, f"plain decks vs {path.name} (fJ, nW; "
                                     f"at: slew ns, then load pF)"))
    assert bad == []


def test_datasheet_matches_plain_decks(cell, decks, pts):
    meas, text = decks[PAGE_CORNER], cell.path(".md").read_text()
    held, low, high = cycle_energies(meas, vdd(PAGE_CORNER), cc.VIEW_LOAD)
    print("\n" + t32.rows_text(page_rows(cell, text, meas, pts), f"plain decks vs {cell.name}.md "
                                                            f"(fJ, nW)"))
    print(f"FLOP_NOTE's toggling sum with D's !CLK group only: "
          f"{page_formula(cell, t32.committed(cell, PAGE_CORNER)) * 1e15:.2f} fJ; decks: D "
          f"moving while "
          f"CLK is low {low * 1e15:.2f}, high {high * 1e15:.2f}; held {held * 1e15:.2f}")
    assert page_misses(cell, text, meas, pts) == []


def test_points_are_where_stated(cell, pts):
    """Q's corners lie on its table's grid, the datasheet point inside and off it; D's
    slews are its index's ends and VIEW_SLEW."""
    lib = lp.read(t32.committed(cell, TT))
    c = lp.cell(lib, cell.name)
    idx = list(t32.index(lib, q_groups(c)[0][1].one("rise_power")).values())
    for p in pts.qpower[:4]:
        assert all(x in xs for x, xs in zip(p, idx)), p
    assert all(xs[0] < x < xs[-1] and x not in xs for x, xs in zip(pts.qpower[4], idx))
    ds = t32.index(lib, d_groups(c)[0].one("rise_power"))["rel"]
    assert pts.dpower == (ds[0], cc.VIEW_SLEW, ds[-1]) and ds[0] < cc.VIEW_SLEW < ds[-1]


def tail_misses(decks, floor):
    return [(n, t) for n, m in decks.items() for t in tails(m) if not t <= floor]


def test_floor_holds_every_tail(decks):
    """Every D edge's tail (ramp + 1 ns to ramp + 3 ns) is under FLOOR_E at every corner;
    planted: the floor 1% under the largest tail fails, 1% over it passes."""
    top = max(t for m in decks.values() for t in tails(m))
    assert tail_misses(decks, FLOOR_E) == [], top
    assert tail_misses(decks, top * 0.99) and not tail_misses(decks, top * 1.01)


@pytest.mark.parametrize("fails", [True, False], ids=["past", "inside"])
def test_each_figure_just_past_the_limit(cell, decks, pts, work, fails):
    """Every Liberty figure in turn moved to x1.11 / x0.89 of its deck (fails) or x1.09 /
    x0.91 (passes); one held to its floor to the deck +-1.1 (fails) or +-0.9 floor."""
    meas, path = decks[TT], t32.committed(cell, TT)
    rows, base = compare(cell, path, TT, meas, pts)
    u = t32.units(lp.read(path))
    for n, row in enumerate(rows):
        for k, si in enumerate(t32.small_or_ratio(row, fails)):
            text = moved(cell, path, row, rows, si, u)
            p = t32.planted(work, cell, f"edge_{n}_{k}", text)
            got = set(misses(cell, p, TT, meas, pts))
            assert (row.key in got) == fails, (row.key, si)
            assert got - {row.key} == set(base) - {row.key}, (row.key, si, got)
    # every figure planted; the ratio kind every flop has, the floor kind where a figure is
    # small (the TGFF's D rise with CLK high; every ACFF energy is above it):
    # test_floor_plants holds the floor's gate itself
    assert len(rows) >= 30 and False in {r.small for r in rows}


@pytest.mark.parametrize("fails", [True, False], ids=["past", "inside"])
def test_floor_plants(fails):
    """A figure held to its floor (its deck 0.5 fJ: LIMIT of it under FLOOR_E) planted at
    the deck +-1.1 floor fails, +-0.9 floor passes; and one just above the floor's reach is
    held to LIMIT."""
    row = t32.Row("D rise_power", (0.01,), 0.5e-15, 0.5e-15, "energy", FLOOR_E)
    assert row.small and not t32.Row("x", (), 1, FLOOR_E / LIMIT * 1.01, "energy", FLOOR_E).small
    for si in t32.small_or_ratio(row, fails):
        assert t32.Row(row.name, row.where, si, row.deck, row.unit, row.floor).bad() == fails


@pytest.mark.parametrize("fails", [True, False], ids=["past", "inside"])
def test_each_page_figure_just_past_the_limit(cell, decks, pts, fails):
    """Each of the page's figures in turn moved to x1.11 / x0.89 of its deck (fails) or
    x1.09 / x0.91 (passes), as the page writes it."""
    meas, text = decks[PAGE_CORNER], cell.path(".md").read_text()
    rows, base = page_rows(cell, text, meas, pts), page_misses(cell, text, meas, pts)
    assert [r.name for r in rows] == [page_name(*r) for r in PAGE_ROWS]
    for (key, part), row in zip(PAGE_ROWS, rows):
        # the two toggling rows read one figure: moving it moves both
        mine = {r.key for (k, _), r in zip(PAGE_ROWS, rows) if k == key == "toggling"}
        mine.add(row.key)
        for si in t32.small_or_ratio(row, fails):
            got = set(page_misses(cell, set_page(cell, text, key, part, si), meas, pts))
            assert (row.key in got) == fails, (row.key, si)
            assert got - mine == set(base) - mine, (row.key, si, got)


@pytest.mark.parametrize("key", sorted(PAGE))
def test_page_row_missing_fails(cell, decks, pts, key):
    meas, text = decks[PAGE_CORNER], cell.path(".md").read_text()
    cut = "\n".join(x for x in text.splitlines() if not x.startswith(f"| {PAGE[key]} |"))
    assert cut != text
    got = set(page_misses(cell, cut, meas, pts)) - set(page_misses(cell, text, meas, pts))
    assert got == {("no figure", page_name(k, p)) for k, p in PAGE_ROWS if k == key}, got


def set_page(cell, text, key, part, si):
    """The page with figure (key, part) of `cell`'s column at SI value `si` (its number as
    the page writes it), in the row page_figures reads."""
    label = PAGE[key]
    i = EDGES.index(part) if part in EDGES else 0
    line, _, col = next(x for x in page_cells(text, cell.name) if x[1][0] == label)
    cells = line.split("|")
    nums = re.findall(r"-?\d+\.?\d*", cells[col + 1])
    nums[i] = f"{si / PAGE_UNIT[key]:.6f}"
    cells[col + 1] = " " + " / ".join(nums) + " "
    return text.replace(line, "|".join(cells), 1)


def test_d_when_groups_exchanged_fail(cell, decks, pts, work):
    """D's "!CLK" and "CLK" groups exchanged: every D figure whose two groups' decks a 10%
    check can tell apart misses, and nothing but D's figures."""
    meas, path = decks[TT], t32.committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    swapped, n = re.subn(r'when : "(!?)CLK";',
                         lambda m: f'when : "{"" if m[1] else "!"}CLK";', text)
    assert n == len(WHEN)
    need = {(f"{D} {e}_power when {w}", (s,)) for e in EDGES for w in WHEN
            for k, s in enumerate(pts.dpower)
            if apart(d_energy(meas, k, e, 0), d_energy(meas, k, e, 1))}
    only_there(work, cell, "d_when_swapped", swapped, base, meas, pts, need, f"{D} ")


def test_q_rise_and_fall_exchanged_fail(cell, decks, pts, work):
    meas, path = decks[TT], t32.committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    (n, _), = q_groups(lp.cell(lp.read(path), cell.name))
    text = kitcal.in_group(text, kitcal.group_span(text, Q, "internal_power", n),
                           lambda x: plant.swap_tables(x, "rise_power", "fall_power"))
    v = vdd(TT)
    need = {(f"{Q} {e}_power", p) for e in EDGES for k, p in enumerate(pts.qpower)
            if apart(q_energy(meas, k, "rise", p[1], v), q_energy(meas, k, "fall", p[1], v))}
    only_there(work, cell, "q_rise_fall_swapped", text, base, meas, pts, need, f"{Q} ")


@pytest.mark.parametrize("pin", (Q, D))
def test_leakage_states_read_the_other_way_fail(cell, decks, pts, work, pin):
    """Every leakage `when` with `pin`'s level inverted: the states whose deck figure and
    its partner's a 10% check can tell apart miss, and nothing but leakage states.  (CLK's
    partners lie 9-14% apart at tt: no 10% check can promise to tell them apart.)"""
    meas, path = decks[TT], t32.committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    flip = (lambda m: m[0].replace(f"!{pin}", "\0").replace(pin, f"!{pin}")
            .replace("\0", pin))
    text = re.sub(r'when : "[!&A-Z]+";', lambda m: flip(m) if "&" in m[0] else m[0], text)
    i = PINS.index(pin)
    other = {s: tuple(1 - x if j == i else x for j, x in enumerate(s)) for s in STATES}
    need = {(f"leakage {when_text(s)}", ()) for s in STATES
            if apart(leak(meas, s), leak(meas, other[s]))}
    only_there(work, cell, f"leak_{pin}_flipped", text, base, meas, pts, need, "leakage ")


def test_ss_leakage_in_ff_file_fails(cell, decks, pts, work):
    """ss's leakage (the hot, slow corner's: min for max) in the ff file: every state and
    the cell's mean miss, and nothing else."""
    meas, path = decks[FF], t32.committed(cell, FF)
    base, text = misses(cell, path, FF, meas, pts), path.read_text()
    ss = t32.committed(cell, SS).read_text()
    for s in STATES:
        entry = f"leakage[{when_text(s)}]"
        a, b = plant.scalar_span(ss, entry)
        x, y = plant.scalar_span(text, entry)
        text = text[:x] + ss[a:b] + text[y:]
    a, b = plant.scalar_span(ss, "cell_leakage_power")
    x, y = plant.scalar_span(text, "cell_leakage_power")
    text = text[:x] + ss[a:b] + text[y:]
    got = new_misses(work, cell, "ss_leak_in_ff", text, base, meas, pts, FF)
    assert got == {(f"leakage {when_text(s)}", ()) for s in STATES} | \
        {("cell_leakage_power", ())}, got


def in_q_power(pat, rep):
    """An edit of Q's internal_power group alone."""
    def edit(text):
        return kitcal.in_group(text, kitcal.group_span(text, Q, "internal_power", 0),
                               lambda x: re.sub(pat, rep, x, count=1))
    return edit


def sub(pat, rep):
    return lambda text: re.sub(pat, rep, text, count=1)


# (name, edit, the problem it must raise)
STRUCTURE = [
    ("d_when", sub(r'when : "!CLK";', 'when : "!D";'), "when"),
    ("q_related_pin", in_q_power(r'related_pin : "CLK";', 'related_pin : "D";'),
     "internal_power"),
    ("q_when", in_q_power(r'(related_pin : "CLK";)', r'\1 when : "D";'), "internal_power"),
    ("leak_when_twice", sub(r'when : "CLK&D&!Q";', 'when : "CLK&D&Q";'), "leakage when"),
    ("no_cell_leakage", sub(r'\n\s*cell_leakage_power : [0-9.]+;', ""), "no figure"),
]


@pytest.mark.parametrize("case", STRUCTURE, ids=[s[0] for s in STRUCTURE])
def test_structure_wrong_fails(cell, decks, pts, work, case):
    name, edit, kind = case
    meas, path = decks[TT], t32.committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    assert edit(text) != text, name
    got = new_misses(work, cell, f"structure_{name}", edit(text), base, meas, pts)
    assert kind in {k[0] for k in got}, got
