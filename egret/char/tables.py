"""From bench measures to Liberty figures (ns, pF, pJ, nW).

Energy convention (hd's): an edge's internal energy is what VPWR delivers over
the edge's window, less the leakage over that window, less half C*V^2 of the
external load -- so Liberty's switching part (C*V^2/2 per edge) is not counted twice.
Input capacitance is the charge the input source delivers over an edge / VDD,
at the first vector of the pin's arc (smallest slew and load).
"""
from dataclasses import dataclass, field

from egret.char import corners as cc
from egret.char.bench import Vector
from egret.char.logic import arcs, edges, states, when


@dataclass
class ArcData:
    arc: object
    tables: dict = field(default_factory=dict)   # cell_rise, ..., rise_power -> [[..]]


@dataclass
class CellData:
    cell: object
    corner: object
    arcs: list
    caps: dict        # pin -> (rise, fall) pF
    leakage: list     # [(when, nW)]

    @property
    def leakage_avg(self):
        return sum(v for _, v in self.leakage) / len(self.leakage)


def vectors(cell):
    return [Vector(a, s, l) for a in arcs(cell) for s in cc.SLEWS for l in cc.LOADS]


def leakage(cell, corner, res):
    out = []
    for k, st in enumerate(states(cell.inputs)):
        out.append((st, -corner.vdd * res[("L", k, "ip")] * 1e9))
    return out


def _state_after(arc, rising, cell):
    st = {p: 0 for p in cell.inputs}
    st.update(dict(arc.side))
    st[arc.pin] = int(rising)
    return st


def _leak_of(leak, st):
    return next(p for s, p in leak if s == st)


def _edge(res, k, tag, v, vdd, leak_nw):
    """(delay ns, transition ns, internal energy pJ) of one edge."""
    e = -vdd * res[("R", k, f"e{tag}")] - leak_nw * 1e-9 * v.window
    e -= 0.5 * v.load * 1e-12 * vdd ** 2
    return res[("R", k, f"d{tag}")] * 1e9, res[("R", k, f"t{tag}")] * 1e9, e * 1e12


def figures(cell, corner, res, vecs):
    """[{entry: value}] per vector of `vecs` (as simulated): cell_<edge>, <edge>_transition,
    <edge>_power for both output edges of the vector's arc, and the input's
    rise_/fall_capacitance."""
    vdd, leak = corner.vdd, leakage(cell, corner, res)
    out = []
    for k, v in enumerate(vecs):
        f = {}
        for tag, edge, rising in zip((1, 2), edges(v.arc), (True, False)):
            lk = _leak_of(leak, _state_after(v.arc, rising, cell))
            d, t, e = _edge(res, k, tag, v, vdd, lk)
            f.update({f"cell_{edge}": d, f"{edge}_transition": t, f"{edge}_power": e})
        f["rise_capacitance"] = -res[("R", k, "q1")] / vdd * 1e12
        f["fall_capacitance"] = res[("R", k, "q2")] / vdd * 1e12
        out.append(f)
    return out


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
          "fall_power")


def collect(cell, corner, res):
    vecs = vectors(cell)
    figs = figures(cell, corner, res, vecs)
    n, m = len(cc.SLEWS), len(cc.LOADS)
    data, caps = [], {}
    for a_i, arc in enumerate(arcs(cell)):
        grid = figs[a_i * n * m:(a_i + 1) * n * m]
        ad = ArcData(arc, {name: [[grid[i * m + j][name] for j in range(m)] for i in range(n)]
                           for name in TABLES})
        data.append(ad)
        # the pin's first vector (smallest slew and load) gives its capacitance
        caps.setdefault(arc.pin, (grid[0]["rise_capacitance"], grid[0]["fall_capacitance"]))
    leak = [(when(st), p) for st, p in leakage(cell, corner, res)]
    return CellData(cell, corner, data, caps, leak)
