"""From bench measures to Liberty figures (ns, pF, pJ, nW), grouped as Liberty groups.

Energy convention (hd's): an edge's internal energy is what VPWR delivers over the
edge's window, less the leakage over that window, less half C*V^2 of the external
load when the output swings -- so Liberty's switching part (C*V^2/2 per edge) is not
counted twice.  A three-state output's disabling edge moves no load (Z floats on it):
its energy is only less the leakage.
Input capacitance is the charge the input source delivers over an edge / VDD, at the
first vector of the pin's first arc (smallest slew and load); an enable pin's from its
three_state_enable vector (its disabling edge, then its enabling edge).

Groups: a timing group per combinational arc, one three_state_enable group per enable
pin (cell_rise: Z->1, cell_fall: Z->0) and one three_state_disable group (cell_rise:
0->Z, cell_fall: 1->Z, repeated along the load axis; transitions 0).  An internal_power
group per combinational arc (its `when`), and per enable pin one per side state (`when`
of it): the power of the output edge it enables and of the edge it disables from.
"""
from dataclasses import dataclass, field

from egret.char import corners as cc
from egret.char.bench import Vector, enabling
from egret.char.logic import COMB, DISABLE, ENABLE, Arc, arcs, edges, states, \
    tristate_arcs, when

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


@dataclass
class ArcData:
    arc: object       # logic.Arc: the timing group's pin, out, kind, sense, when
    tables: dict = field(default_factory=dict)   # cell_rise, ... -> [[..]]


@dataclass
class PowerData:
    pin: str          # related pin
    out: str
    when: str         # "" for none
    tables: dict = field(default_factory=dict)   # rise_power, fall_power -> [[..]]


@dataclass
class CellData:
    cell: object
    corner: object
    arcs: list        # ArcData, one per timing group
    caps: dict        # pin -> (rise, fall) pF
    leakage: list     # [(when, nW)]
    power: list = field(default_factory=list)   # PowerData

    @property
    def leakage_avg(self):
        return sum(v for _, v in self.leakage) / len(self.leakage)


def grid():
    """The tables' (slew, load) points, slew by slew."""
    return [(s, c) for s in cc.SLEWS for c in cc.LOADS]


def vectors(cell, points=None):
    """Every arc at every (slew, load) of `points` (default: the grid); a disable arc at
    each slew only (at the first load: it is load independent)."""
    points = points or grid()
    timed = arcs(cell) + [a for a in tristate_arcs(cell) if a.kind == ENABLE]
    out = [Vector(a, s, c) for a in timed for s, c in points]
    return out + [Vector(a, s, cc.LOADS[0]) for a in tristate_arcs(cell)
                  if a.kind == DISABLE for s in dict.fromkeys(s for s, _ in points)]


def leakage(cell, corner, res):
    out = []
    for k, st in enumerate(states(cell.inputs)):
        out.append((st, -corner.vdd * res[("L", k, "ip")] * 1e9))
    return out


def _leak_of(leak, st):
    return next(p for s, p in leak if s == st)


def _state(cell, arc, side, level):
    return {**{p: 0 for p in cell.inputs}, **dict(side), arc.pin: level}


def _energy(res, k, tag, vdd, leak_nw, window, swing_pf):
    """pJ: VPWR's energy over the window less leakage and half C*V^2 of a swinging load."""
    e = -vdd * res[("R", k, f"e{tag}")] - leak_nw * 1e-9 * window
    return (e - 0.5 * swing_pf * 1e-12 * vdd ** 2) * 1e12


def _caps(res, k, vdd, rising_tag):
    falling_tag = 3 - rising_tag
    return {"rise_capacitance": -res[("R", k, f"q{rising_tag}")] / vdd * 1e12,
            "fall_capacitance": res[("R", k, f"q{falling_tag}")] / vdd * 1e12}


def _comb(cell, res, k, v, vdd, leak):
    f = {}
    for tag, edge, rising in zip((1, 2), edges(v.arc), (True, False)):
        lk = _leak_of(leak, _state(cell, v.arc, v.arc.side, int(rising)))
        f.update({f"cell_{edge}": res[("R", k, f"d{tag}")] * 1e9,
                  f"{edge}_transition": res[("R", k, f"t{tag}")] * 1e9,
                  f"{edge}_power": _energy(res, k, tag, vdd, lk, v.window, v.load)})
    return {**f, **_caps(res, k, vdd, 1)}


def _enable(cell, res, k, v, vdd, leak):
    """The enabling edge's figures, named by its output edge, and the disabling edge's
    energy (from the start state) as disable_power."""
    a, on = v.arc, enabling(v.arc)
    t1, tm, t2, stop = v.times
    lk_on = _leak_of(leak, _state(cell, a, a.side, on))
    lk_off = _leak_of(leak, _state(cell, a, a.start, 1 - on))
    return {f"cell_{a.edge}": res[("R", k, "d2")] * 1e9,
            f"{a.edge}_transition": res[("R", k, "t2")] * 1e9,
            f"{a.edge}_power": _energy(res, k, 2, vdd, lk_on, stop - t2, v.load),
            "disable_power": _energy(res, k, 1, vdd, lk_off, tm - t1, 0.0),
            **_caps(res, k, vdd, 2 if on else 1)}


def figures(cell, corner, res, vecs):
    """[{entry: value}] per vector of `vecs` (as simulated).  Combinational: cell_<edge>,
    <edge>_transition, <edge>_power for both output edges of the vector's arc, and the
    input's rise_/fall_capacitance.  three_state_enable: those of its one output edge,
    disable_power and the capacitances.  three_state_disable: cell_<edge>."""
    vdd, leak = corner.vdd, leakage(cell, corner, res)
    out = []
    for k, v in enumerate(vecs):
        if v.arc.kind == COMB:
            out.append(_comb(cell, res, k, v, vdd, leak))
        elif v.arc.kind == ENABLE:
            out.append(_enable(cell, res, k, v, vdd, leak))
        else:
            out.append({f"cell_{v.arc.edge}": res[("R", k, "d1")] * 1e9})
    return out


def _at(vecs, figs, points):
    """{arc: {entry: {(slew, load): value}}}; a disable arc's value stands at every point
    of its slew (it is load independent)."""
    out = {}
    for v, f in zip(vecs, figs):
        at = [p for p in points if p[0] == v.slew] if v.arc.kind == DISABLE else [(v.slew, v.load)]
        for name, x in f.items():
            out.setdefault(v.arc, {}).setdefault(name, {}).update({p: x for p in at})
    return out


def _first_caps(vecs, figs, arc):
    f = next(f for v, f in zip(vecs, figs) if v.arc == arc)
    return f["rise_capacitance"], f["fall_capacitance"]


def _tristate(tri, at):
    """ArcData of the enable and disable groups and PowerData per side state, of the
    three-state arcs `tri` of one (pin, out)."""
    en = [a for a in tri if a.kind == ENABLE]
    out, power = [], []
    for kind in (ENABLE, DISABLE):
        part = [a for a in tri if a.kind == kind]
        group = Arc(part[0].pin, part[0].out, (), part[0].sense, kind)
        tabs = {}
        for a in part:
            names = [f"cell_{a.edge}"] + ([f"{a.edge}_transition"] if kind == ENABLE else [])
            tabs.update({n: at[a][n] for n in names})
        out.append(ArcData(group, tabs))
    for a in en:
        b = next(b for b in en if b.start == a.side)     # disables from a's level
        power.append(PowerData(a.pin, a.out, when(dict(a.side)),
                               {f"{a.edge}_power": at[a][f"{a.edge}_power"],
                                f"{b.edge}_power": at[b]["disable_power"]}))
    return out, power


def groups(cell, corner, res, vecs, points):
    """CellData of the Liberty groups, each table {(slew, load): value} over `points`,
    from the bench's measures `res` of `vecs` (= vectors(cell, points))."""
    figs = figures(cell, corner, res, vecs)
    at = _at(vecs, figs, points)
    data, power, caps = [], [], {}
    for arc in arcs(cell):
        data.append(ArcData(arc, {n: at[arc][n] for n in TIMING}))
        power.append(PowerData(arc.pin, arc.out, arc.when, {n: at[arc][n] for n in POWER}))
        caps.setdefault(arc.pin, _first_caps(vecs, figs, arc))
    tri = tristate_arcs(cell)
    for pin, out in dict.fromkeys((a.pin, a.out) for a in tri):
        d, p = _tristate([a for a in tri if (a.pin, a.out) == (pin, out)], at)
        data += d
        power += p
        caps.setdefault(pin, _first_caps(vecs, figs, next(a for a in tri if a.pin == pin)))
    leak = [(when(st), p) for st, p in leakage(cell, corner, res)]
    return CellData(cell, corner, data, caps, leak, power)


def _rows(table):
    return [[table[(s, c)] for c in cc.LOADS] for s in cc.SLEWS]


def collect(cell, corner, res):
    """CellData over the grid, each table [[value per load] per slew]."""
    d = groups(cell, corner, res, vectors(cell), grid())
    for g in d.arcs + d.power:
        g.tables = {n: _rows(t) for n, t in g.tables.items()}
    return d
