"""Independent bench of every flip-flop (egret.cells.SEQUENTIAL, each case and fixture per
cell): its committed Liberty at every spec.yaml corner against the plain SPICE decks of its
form (tests/cases/bench/dff/ for a rising-edge D flip-flop, run by tests/plainseq.py; a
flop of no known form fails naming itself and "decks") that share no code with
egret/char, on the R+C extraction of the cell's layout.

Figures, each within LIMIT of its deck, or within its floor where that is larger (ABS
for a setup, hold or pulse width: those under ABS / LIMIT are held to ABS):
- Q's rising_edge arc from CLK: cell_rise, cell_fall, rise_transition, fall_transition at
  the table's four corners and the datasheet point (corners.VIEW_SLEW, VIEW_LOAD);
- D's setup_rising and hold_rising (rise_constraint: D rising, fall_constraint: D
  falling) at the table's four corners and VIEW_SLEW on both pins;
- CLK's min_pulse_width (rise_constraint: high pulse, fall_constraint: low pulse; the
  deck's figure is the wider of Q rising and Q falling) at the first and last CLK slew
  and VIEW_SLEW;
- CLK's energy per cycle with D held: its one internal_power group's (no `when`)
  rise_power and fall_power, each against the deck's energy of that edge less leakage,
  the mean of D = 0 and D = 1 (so their sum is the cycle's), at the first and last slew
  and VIEW_SLEW;
- CLK's and D's pin capacitances, at the first slew (CLK's the mean of D = 0 and D = 1,
  D's with CLK low: the master takes D's charge then).
The tables are read by bilinear lookup, along the axes their templates name; every
figure above must be there.  The file must also say what the decks saw: a ff group
clocked on CLK with next_state D, CLK a clock, each arc related to CLK and of its type
(rising_edge, setup_rising, hold_rising, min_pulse_width); and its header must state its
corner.  Planted copies (each figure just past its limit and just inside, setup and hold
exchanged, ss's hold in the ff file, a CLK -> Q table halved, CLK's rise and fall power
exchanged, each fact above wrong) must fail, and only where planted.  D's and Q's power,
leakage and the datasheet's energies: tests/test_32b_seq_power.py.  egret.char is used to read the Liberty (libparse) and the
datasheet point (corners) only.
"""
import dataclasses
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import kitcal
import libheader
import libplant as plant
import plainseq as ps
from plainbench import char_modules
from egret import spec
from egret.cells import SEQUENTIAL
from egret.char import corners as cc, libparse as lp
from egret.signoff import extract

CORNERS = list(spec.corners())
TT, SS, FF = (next(n for n in CORNERS if spec.corners()[n]["model"] == m)
              for m in ("tt", "ss", "ff"))
LIMIT = 0.10          # of the deck's figure
ABS = 5e-12           # s: a constraint's floor (so one under 50 ps is held to 5 ps)
CLK, D, Q = "CLK", "D", "Q"            # the decks' pins (plainseq.PORTS)
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT = {"setup_rising": "setup", "hold_rising": "hold"}
EDGE = {"rise_constraint": "rise", "fall_constraint": "fall"}
WIDTH = {"rise_constraint": "high", "fall_constraint": "low"}
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# what a template's variable is, in the decks' terms: the related pin's slew, the
# constrained pin's slew or Q's load
AXIS = {"input_net_transition": "rel", "input_transition_time": "rel",
        "related_pin_transition": "rel", "constrained_pin_transition": "con",
        "total_output_net_capacitance": "load"}


def committed(cell, corner):
    return cell.path(f"__{corner}.lib")


# -- where the decks measure: the committed tt Liberty's index corners and the view point --

def index(lib, g):
    """{axis: [index values]} of table group g."""
    tpl = template(lib, g.args[0])
    return {AXIS[v]: lp.floats(g.attrs[f"index_{k + 1}"][0]) for k, v in enumerate(tpl)}


def template(lib, name):
    """Variables of the lu_table_template or power_lut_template `name`."""
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.find(kind, name):
            return [t.attrs[f"variable_{k}"] for k in (1, 2, 3) if f"variable_{k}" in t.attrs]
    raise KeyError(f"no template {name}")


def ends(xs):
    return (xs[0], xs[-1])


def points(cell, path):
    """plainseq.Points of `cell`'s committed tt Liberty: its tables' corners and the view
    point (the energy's first slew first: the pin capacitances are read there)."""
    lib = lp.read(path)
    c = lp.cell(lib, cell.name)
    q = index(lib, arc(c, Q, "rising_edge").one("cell_rise"))
    s = index(lib, arc(c, D, "setup_rising").one("rise_constraint"))
    w = width_index(lib, c)
    e = index(lib, power(c)[0].one("rise_power"))["rel"]
    return ps.Points(
        clkq=tuple((a, b) for a in ends(q["rel"]) for b in ends(q["load"]))
        + ((cc.VIEW_SLEW, cc.VIEW_LOAD),),
        setuphold=tuple((a, b) for a in ends(s["rel"]) for b in ends(s["con"]))
        + ((cc.VIEW_SLEW, cc.VIEW_SLEW),),
        mpw=(*ends(w), cc.VIEW_SLEW) if w else (cc.VIEW_SLEW,),
        energy=(e[0], cc.VIEW_SLEW, e[-1]),
        cload=cc.VIEW_LOAD)


def width_index(lib, c):
    g = arcs(c, CLK, "min_pulse_width")
    if g and "index_1" in g[0][1].one("rise_constraint").attrs:
        return index(lib, g[0][1].one("rise_constraint"))["rel"]
    return ()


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
    return points(cell, committed(cell, TT))


@pytest.fixture(scope="module")
def decks(cell, netlist, pts, work):
    """{corner: {measure: [SI per point]}}."""
    return ps.run(cell, netlist, pts, work / cell.name / "bench")


# -- reading the Liberty -------------------------------------------------------------------

def unit(text, base):
    m = re.fullmatch(rf"\s*(\d*\.?\d*)\s*([fpnum]?){base}\s*", text, re.I)
    if not m:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    return float(m[1] or 1) * PREFIX[m[2].lower()]


def units(lib):
    """SI per Liberty unit: time, capacitance, energy (capacitance x voltage^2), leakage
    power."""
    n, cu = lib.attrs["capacitive_load_unit"]
    cap = float(n) * unit(cu, "f")
    return {"time": unit(lib.attrs["time_unit"], "s"), "cap": cap,
            "energy": cap * unit(lib.attrs["voltage_unit"], "V") ** 2,
            "leak": unit(lib.attrs["leakage_power_unit"], "W")}


def arcs(c, pin, kind):
    """[(n, group)] of pin's timing groups of timing_type `kind`, n counting the pin's
    timing groups in file order."""
    return [(n, g) for n, g in enumerate(c.one("pin", pin).find("timing"))
            if g.attrs.get("timing_type") == kind]


def arc(c, pin, kind):
    (_, g), = arcs(c, pin, kind)
    return g


def power(c):
    return c.one("pin", CLK).find("internal_power")


def weights(lib, g, at):
    """{(i, j): weight} of table group g's bilinear (or linear) lookup at `at` {axis: x}:
    the entries the lookup reads."""
    per = []
    for axis, xs in index(lib, g).items():
        x = at[axis]
        k = next((i for i in range(len(xs) - 2) if x < xs[i + 1]), len(xs) - 2)
        u = (x - xs[k]) / (xs[k + 1] - xs[k])
        per.append({k: 1 - u, k + 1: u})
    if len(per) == 1:
        return {(0, i): w for i, w in per[0].items() if w}
    return {(i, j): wi * wj for i, wi in per[0].items() for j, wj in per[1].items() if wi * wj}


def lookup(lib, g, at):
    vals = [lp.floats(r) for r in g.attrs["values"]]
    return sum(w * vals[i][j] for (i, j), w in weights(lib, g, at).items())


@dataclass(frozen=True)
class Row:
    """One compared figure: `name` at `where` (Liberty units), the Liberty's and the
    deck's figures in SI, its Liberty unit ('time', 'energy', 'cap', 'leak'), its floor
    (SI: the tolerance where LIMIT of the deck is less), and how to find its table: (pin,
    group kind, n, (table names), {axis: x}), or None for a pin's attribute."""
    name: str
    where: tuple
    lib: float
    deck: float
    unit: str
    floor: float = 0.0
    table: tuple = None

    @property
    def key(self):
        return (self.name, self.where)

    @property
    def small(self):
        """Held to its floor rather than to LIMIT."""
        return self.floor > LIMIT * abs(self.deck)

    def bad(self):
        return not abs(self.lib - self.deck) <= max(LIMIT * abs(self.deck), self.floor)


def rows_clkq(lib, c, u, meas, pts):
    g = arcs(c, Q, "rising_edge")
    if len(g) != 1:
        return []
    n, t = g[0]
    cap = float(c.one("pin", Q).attrs.get("capacitance", 0.0))
    out = []
    for k, (s, ld) in enumerate(pts.clkq):
        at = {"rel": s, "load": ld + cap}
        out += [Row(e, (s, ld), lookup(lib, t.one(e), at) * u["time"], meas[e][k], "time",
                    table=(Q, "timing", n, (e,), at)) for e in TIMING]
    return out


def rows_constraints(lib, c, u, meas, pts):
    out = []
    for kind, short in CONSTRAINT.items():
        g = arcs(c, D, kind)
        if len(g) != 1:
            continue
        n, t = g[0]
        for k, (s, ds) in enumerate(pts.setuphold):
            at = {"rel": s, "con": ds}
            out += [Row(f"{kind} {e}", (s, ds), lookup(lib, t.one(e), at) * u["time"],
                        meas[f"{short}_{EDGE[e]}"][k], "time", ABS, (D, "timing", n, (e,), at))
                    for e in EDGE]
    return out


def rows_widths(lib, c, u, meas, pts):
    """min_pulse_width against the wider of the deck's two (Q rising, Q falling)."""
    g = arcs(c, CLK, "min_pulse_width")
    if len(g) != 1:
        return []
    n, t = g[0]
    out = []
    for k, s in enumerate(pts.mpw):
        at = {"rel": s}
        for e, lvl in WIDTH.items():
            deck = max(meas[f"mpw_{lvl}_{q}"][k] for q in ("rise", "fall"))
            out.append(Row(f"min_pulse_width {e}", (s,), lookup(lib, t.one(e), at) * u["time"],
                           deck, "time", ABS, (CLK, "timing", n, (e,), at)))
    return out


def rows_energy(lib, c, u, meas, pts):
    """CLK's rise_power and fall_power (one group, no `when`), each against the mean of the
    deck's energies of that edge with D = 0 and D = 1."""
    if len(power(c)) != 1:
        return []
    g, out = power(c)[0], []
    for k, s in enumerate(pts.energy):
        at = {"rel": s}
        for e in ("rise", "fall"):
            deck = sum(meas[f"clk_{e}_energy_d{v}"][k] for v in (0, 1)) / 2
            out.append(Row(f"{CLK} {e}_power", (s,), lookup(lib, g.one(f"{e}_power"), at)
                           * u["energy"], deck, "energy",
                           table=(CLK, "internal_power", 0, (f"{e}_power",), at)))
    return out


def rows_caps(c, u, meas):
    """Pin capacitances against the decks at the energy deck's first slew."""
    deck = {}
    for e in ("rise", "fall"):
        deck[(CLK, e)] = sum(meas[f"clk_{e}_capacitance_d{v}"][0] for v in (0, 1)) / 2
        # D's with CLK low, the master following D (seqfig's convention): through the
        # ACFF's master pass gate D drives M then, 6.6-9.3 fF against 2 with CLK high
        deck[(D, e)] = meas[f"d_{e}_capacitance_clk0"][0]
    out = []
    for p in (CLK, D):
        a = c.one("pin", p).attrs
        want = {"rise_capacitance": deck[(p, "rise")], "fall_capacitance": deck[(p, "fall")],
                "capacitance": (deck[(p, "rise")] + deck[(p, "fall")]) / 2}
        out += [Row(f"{p} {e}", (), float(a[e]) * u["cap"], want[e], "cap")
                for e in CAPS if e in a]
    return out


def structure(c):
    """[(fact, where, in the file, what the decks saw)] the file does not say."""
    bad = []
    ff = c.find("ff")
    got = [(g.attrs.get("clocked_on"), g.attrs.get("next_state")) for g in ff]
    if got != [(CLK, D)]:
        bad.append(("ff", "", tuple(got), (CLK, D)))
    if c.one("pin", CLK).attrs.get("clock") != "true":
        bad.append(("clock", CLK, c.one("pin", CLK).attrs.get("clock"), "true"))
    need = ((Q, "rising_edge"), (D, "setup_rising"), (D, "hold_rising"))
    for pin, kind in need:
        if len(arcs(c, pin, kind)) != 1:
            bad.append(("timing_type", pin, len(arcs(c, pin, kind)), kind))
    for pin in (Q, D, CLK):
        for g in c.one("pin", pin).find("timing"):
            if g.attrs.get("related_pin") != CLK:
                bad.append(("related_pin", f"{pin} {g.attrs.get('timing_type')}",
                            g.attrs.get("related_pin"), CLK))
    if len(arcs(c, CLK, "min_pulse_width")) != 1:
        bad.append(("min_pulse_width", CLK, len(arcs(c, CLK, "min_pulse_width")), 1))
    whens = [g.attrs.get("when") for g in power(c)]
    if whens != [None]:
        bad.append(("internal_power", CLK, tuple(whens), (None,)))
    return bad


def compare(cell, path, corner, meas, pts):
    """(rows, problems) of `cell`'s Liberty `path` against the decks of `corner`."""
    lib = lp.read(path)
    c, u = lp.cell(lib, cell.name), units(lib)
    rows = (rows_clkq(lib, c, u, meas, pts) + rows_constraints(lib, c, u, meas, pts)
            + rows_widths(lib, c, u, meas, pts) + rows_energy(lib, c, u, meas, pts)
            + rows_caps(c, u, meas))
    bad = [r.key for r in rows if r.bad()] + structure(c)
    bad += [("header", k, a, b) for k, a, b in libheader.problems(path, cell, corner)]
    want = ({*TIMING} | {f"{k} {e}" for k in CONSTRAINT for e in EDGE}
            | {f"min_pulse_width {e}" for e in WIDTH}
            | {f"{CLK} {e}_power" for e in EDGE.values()}
            | {f"{p} {e}" for p in (CLK, D) for e in CAPS})
    bad += [("no figure", n) for n in sorted(want - {r.name for r in rows})]
    return rows, bad


def misses(cell, path, corner, meas, pts):
    return compare(cell, path, corner, meas, pts)[1]


SHOWN = {"time": 1e12, "cap": 1e15, "energy": 1e15, "leak": 1e9}   # ps, fF, fJ, nW


def table_text(cell, path, corner, meas, pts):
    rows, _ = compare(cell, path, corner, meas, pts)
    return rows_text(rows, f"plain decks vs {Path(path).name} (ps, fF, fJ; at: CLK slew ns, "
                           f"then load pF or D slew ns)")


def rows_text(rows, title):
    out = [title, f"{'figure':34s} {'at':>16s} {'Liberty':>10s} {'deck':>10s} ratio"]
    for r in rows:
        s = SHOWN[r.unit]
        at = ", ".join(f"{x:g}" for x in r.where)
        ratio = f"{r.lib / r.deck:.3f}" if r.deck else "-"
        out.append(f"{r.name:34s} {at:>16s} {r.lib * s:10.3f} {r.deck * s:10.3f} {ratio}"
                   f"{'  MISS' if r.bad() else ''}")
    return "\n".join(out)


# -- planting faults into a copy ---------------------------------------------------------

def planted(work, cell, name, text, corner=TT):
    p = work / cell.name / "planted" / name / f"{cell.name}__{corner}.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def set_figure(cell, text, row, rows, want):
    """`text` with row's figure moved to `want` (Liberty units), every other compared figure
    kept: the table entries the rows of that table read move by the least change that
    takes row's lookup to `want` and leaves the others' where they are."""
    if row.table is None:
        pin, entry = row.name.split(" ", 1) if " " in row.name else (CLK, row.name)
        return kitcal.in_group(text, kitcal.pin_span(text, pin), lambda x: re.sub(
            rf"(\n\s*{entry} : )[-0-9.eE+]+;", rf"\g<1>{want:.10g};", x, count=1))
    pin, kind, n, tables, at = row.table
    lib = lp.parse_text(text)
    g = lp.cell(lib, cell.name).one("pin", pin).find(kind)[n]
    first = g.one(tables[0])
    same = [r for r in rows if r.table and r.table[:4] == row.table[:4]]
    reads = [weights(lib, first, r.table[4]) for r in same]
    cells = sorted(set().union(*reads))
    a = np.array([[w.get(ij, 0.0) for ij in cells] for w in reads])
    need = want - sum(lookup(lib, g.one(t), at) for t in tables)
    b = np.array([need if r.key == row.key else 0.0 for r in same])
    delta = np.linalg.lstsq(a, b, rcond=None)[0]
    assert np.allclose(a @ delta, b, atol=1e-9 * max(1.0, abs(need))), row.key
    vals = [lp.floats(r) for r in first.attrs["values"]]

    def edit(x):
        for (i, j), d in zip(cells, delta):
            x = plant.set_value(x, tables[0], i, j, vals[i][j] + d)
        return x
    return kitcal.in_group(text, kitcal.group_span(text, pin, kind, n), edit)


def moved(cell, path, row, rows, si, u):
    """Text of `path` with row's figure at SI value `si`."""
    return set_figure(cell, path.read_text(), row, rows, si / u[row.unit])


def new_misses(work, cell, name, text, base, meas, pts, corner=TT):
    got = misses(cell, planted(work, cell, name, text, corner), corner, meas, pts)
    return set(got) - set(base)


# -- tests ---------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_plain_decks(cell, decks, pts, corner):
    path = committed(cell, corner)
    print("\n" + table_text(cell, path, corner, decks[corner], pts))
    assert misses(cell, path, corner, decks[corner], pts) == []


def test_decks_found(cell):
    """The flop's form has its folder of decks (plainseq.decks), every deck in it."""
    assert {p.stem for p in ps.decks(cell).glob("*.sp")} >= set(ps.DECK)


@pytest.mark.parametrize("field,value", [("next_state", "!D"), ("clock", "CLKN"),
                                         ("inputs", ("CLK", "D", "RESET_B"))])
def test_decks_refused_for_another_form(field, value):
    """Planted: a flop of another form (D inverted, another clock pin, a reset) has no
    decks, and says so naming itself; the same cell unchanged has them."""
    ok = SEQUENTIAL[0]
    bad = dataclasses.replace(ok, name=f"{ok.name}_planted", **{field: value})
    assert ps.decks(ok).is_dir()
    with pytest.raises(LookupError, match=rf"{bad.name}: .*decks"):
        ps.decks(bad)


def test_decks_short_of_a_deck_refused(tmp_path, monkeypatch):
    """Planted: the form's folder without one deck is refused, naming the cell and the deck."""
    cell = SEQUENTIAL[0]
    src = ps.decks(cell)
    for f in src.glob("*.sp"):
        if f.stem != "mpw":
            (tmp_path / src.name).mkdir(exist_ok=True)
            shutil.copy(f, tmp_path / src.name / f.name)
    monkeypatch.setattr(ps, "BENCH", tmp_path)
    with pytest.raises(LookupError, match=rf"{cell.name}: plain decks .* lack \['mpw'\]"):
        ps.decks(cell)


def test_points_are_where_stated(cell, pts):
    """The corners lie on every compared table's grid; the view point inside it, off the
    CLK -> Q grid (read by interpolation) and on the constraints' (seqplan.CSLEWS holds the
    datasheet's slew, where a line between hd's points read the ACFF's hold 14% off)."""
    lib = lp.read(committed(cell, TT))
    c = lp.cell(lib, cell.name)
    for g, corner_pts, view, on in (
            (arc(c, Q, "rising_edge").one("cell_rise"), pts.clkq[:4], pts.clkq[4], False),
            (arc(c, D, "setup_rising").one("rise_constraint"), pts.setuphold[:4],
             pts.setuphold[4], True)):
        idx = list(index(lib, g).values())
        for p in corner_pts:
            assert all(x in xs for x, xs in zip(p, idx)), p
        assert all(xs[0] < x < xs[-1] and (x in xs) == on for x, xs in zip(view, idx)), view


def small_or_ratio(row, fails):
    """The plants just past (fails) or inside the limit on each side, in SI."""
    k = 1.1 if fails else 0.9
    if row.small:
        return [row.deck + k * row.floor, row.deck - k * row.floor]
    return [row.deck * (1 + LIMIT * k), row.deck * (1 - LIMIT * k)]


@pytest.mark.parametrize("fails", [True, False], ids=["past", "inside"])
def test_each_figure_just_past_the_limit(cell, decks, pts, work, fails):
    """Every figure in turn moved to x1.11 / x0.89 of its deck (fails) or x1.09 / x0.91
    (passes); one held to its floor (a constraint under 50 ps) to the deck +-1.1 floor
    (fails, +-5.5 ps) or +-0.9 floor (passes)."""
    meas, path = decks[TT], committed(cell, TT)
    rows, base = compare(cell, path, TT, meas, pts)
    u = units(lp.read(path))
    for n, row in enumerate(rows):
        for k, si in enumerate(small_or_ratio(row, fails)):
            text = moved(cell, path, row, rows, si, u)
            got = set(misses(cell, planted(work, cell, f"edge_{n}_{k}", text), TT, meas, pts))
            assert (row.key in got) == fails, (row.key, si)
            assert got - {row.key} == set(base) - {row.key}, (row.key, si, got)
    kinds = {r.small for r in rows}
    assert len(rows) >= 40 and kinds == {True, False}, (len(rows), kinds)


def group_values(text, pin, kind, n, entry):
    s, _ = kitcal.group_span(text, pin, kind, n)
    a, b = plant.values_span(text[s:], entry)
    return s + a, s + b


def test_setup_and_hold_exchanged_fail(cell, decks, pts, work):
    meas, path = decks[TT], committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    c = lp.cell(lp.read(path), cell.name)
    (ns, _), = arcs(c, D, "setup_rising")
    (nh, _), = arcs(c, D, "hold_rising")
    for e in EDGE:
        (a, b), (x, y) = (group_values(text, D, "timing", ns, e),
                          group_values(text, D, "timing", nh, e))
        va, vx = text[a:b], text[x:y]
        text = (text[:a] + vx + text[b:x] + va + text[y:]) if a < x else \
            (text[:x] + va + text[y:a] + vx + text[b:])
    got = new_misses(work, cell, "setup_hold_swapped", text, base, meas, pts)
    assert {k[0].split()[0] for k in got} == {"setup_rising", "hold_rising"}, got


def test_ss_hold_in_ff_file_fails(cell, decks, pts, work):
    """hold_rising of the ss file (where holds are longest: min for max) in the ff file."""
    meas, path = decks[FF], committed(cell, FF)
    base, text = misses(cell, path, FF, meas, pts), path.read_text()
    ss = committed(cell, SS).read_text()
    n, = [n for n, _ in arcs(lp.cell(lp.read(path), cell.name), D, "hold_rising")]
    src = ss[slice(*kitcal.group_span(ss, D, "timing", n))]
    for e in EDGE:
        text = kitcal.in_group(text, kitcal.group_span(text, D, "timing", n),
                               lambda x: plant.copy_table(x, src, e))
    got = new_misses(work, cell, "ss_hold_in_ff", text, base, meas, pts, FF)
    assert got and {k[0].split()[0] for k in got} == {"hold_rising"}, got


def test_clk_rise_and_fall_power_exchanged_fail(cell, decks, pts, work):
    """CLK's rise_power and fall_power exchanged: every CLK energy figure whose deck rise
    and fall a 10% check can tell apart (more than twice LIMIT between them) misses, and
    nothing else."""
    meas, path = decks[TT], committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    text = kitcal.in_group(text, kitcal.group_span(text, CLK, "internal_power", 0),
                           lambda x: plant.swap_tables(x, "rise_power", "fall_power"))
    got = set(misses(cell, planted(work, cell, "clk_power_swapped", text), TT, meas, pts))
    deck = {e: [sum(meas[f"clk_{e}_energy_d{v}"][k] for v in (0, 1)) / 2
                for k in range(len(pts.energy))] for e in ("rise", "fall")}
    need = {(f"{CLK} {e}_power", (s,)) for e in deck for k, s in enumerate(pts.energy)
            if abs(deck["rise"][k] - deck["fall"][k])
            > 2 * LIMIT * max(deck["rise"][k], deck["fall"][k])}
    mine = {k for k in got | set(base) if k[0].startswith(f"{CLK} ") and "power" in k[0]}
    assert need and need <= got, (need, got)
    assert got - mine == set(base) - mine, got


@pytest.mark.parametrize("entry", TIMING)
def test_clk_to_q_table_halved_fails(cell, decks, pts, work, entry):
    """Q's table halved: every point of it misses, and nothing else."""
    meas, path = decks[TT], committed(cell, TT)
    base, text = misses(cell, path, TT, meas, pts), path.read_text()
    n, = [n for n, _ in arcs(lp.cell(lp.read(path), cell.name), Q, "rising_edge")]
    text = kitcal.in_group(text, kitcal.group_span(text, Q, "timing", n),
                           lambda x: plant.scale_table(x, entry, 0.5))
    got = set(misses(cell, planted(work, cell, f"halved_{entry}", text), TT, meas, pts))
    mine = {(entry, p) for p in pts.clkq}
    assert mine <= got and got - mine == set(base) - mine, got


# (name, pattern, replacement, the problem it must raise)
STRUCTURE = [
    ("falling_edge", r'timing_type : "rising_edge"', 'timing_type : "falling_edge"',
     "timing_type"),
    ("setup_falling", r'timing_type : "setup_rising"', 'timing_type : "setup_falling"',
     "timing_type"),
    ("hold_falling", r'timing_type : "hold_rising"', 'timing_type : "hold_falling"',
     "timing_type"),
    ("clocked_on", r'clocked_on : "CLK"', 'clocked_on : "!CLK"', "ff"),
    ("next_state", r'next_state : "D"', 'next_state : "!D"', "ff"),
    ("clock_false", r'clock : "true"', 'clock : "false"', "clock"),
    ("related_pin", r'related_pin : "CLK"', 'related_pin : "D"', "related_pin"),
    ("no_width", r'timing_type : "min_pulse_width"', 'timing_type : "minimum_period"',
     "min_pulse_width"),
    ("clk_power_when", r'(pin \("CLK"\) \{[^}]*?internal_power \(\) \{)', r'\1 when : "D";',
     "internal_power"),
    ("no_capacitance", r'\n\s*rise_capacitance : [0-9.]+;', "", "no figure"),
]


@pytest.mark.parametrize("case", STRUCTURE, ids=[s[0] for s in STRUCTURE])
def test_structure_wrong_fails(cell, decks, pts, work, case):
    name, pat, rep, kind = case
    meas, path = decks[TT], committed(cell, TT)
    base = misses(cell, path, TT, meas, pts)
    text, n = re.subn(pat, rep, path.read_text(), count=1)
    assert n == 1, name
    got = new_misses(work, cell, f"structure_{name}", text, base, meas, pts)
    assert kind in {k[0] for k in got}, got


@pytest.mark.parametrize("attr", ["nom_temperature", "nom_voltage"])
def test_wrong_header_corner_fails(cell, decks, pts, work, attr):
    meas, path = decks[SS], committed(cell, SS)
    c = spec.corners()[SS]
    wrong = c["temp"] + 1.0 if attr == "nom_temperature" else c["vdd"] + 0.01
    text = plant.set_attr(path.read_text(), attr, f"{wrong:.10f}")
    base = misses(cell, path, SS, meas, pts)
    got = new_misses(work, cell, f"header_{attr}", text, base, meas, pts, SS)
    assert [k[:2] for k in got] == [("header", attr)], got


def test_plainseq_shares_no_code_with_char():
    """The decks' runner loads no egret.char module; planted: libheader does."""
    assert char_modules("plainseq") == []
    assert "egret.char.libparse" in char_modules("libheader")
