"""From the sequential bench's echoes to Liberty figures (ns, pF, pJ, nW): SeqData.

Energy convention (tables.py's): an edge's internal energy is what VPWR delivers over its
window, less the leakage of the state after it over the window, less half C*V^2 of the
load when Q swings.  CLK's rise/fall_power: the CLK edge with D held and Q holding, the
mean of D = 0 and D = 1.  D's: D's edge with CLK held, one group per CLK level (`when`).
Q's (related to CLK): the CLK rise that moves Q less CLK's rise_power at its slew, so that
a clock rise costs CLK's power, plus Q's when Q moves (hd's dfxtp_1 reads so: our bench
on its R+C extracted layout gives its Q powers as the whole edge less its CLK power).
Pin capacitance: the charge the pin's source delivers over an edge at the first slew /
VDD (CLK: the mean of both D levels; D: with CLK = 0, the master following D).
"""
from dataclasses import dataclass, field

from egret.char import corners as cc, seqwave as sw
from egret.char.logic import states
from egret.char.seqbench import SWING
from egret.char.seqplan import (CONSTRAINTS, CSLEWS, EDGES, REF_SLEWS, TABLE_LOADS, TABLE_SLEWS,
                                WIDTHS, WSLEWS, leak_when, pins, rule)

@dataclass(frozen=True)
class Bisection:
    """One bisection: its bracket (ns), each trial's outcome (1 pass, 0 fail) and, for a
    search with a floor, the outcome at its bottom, tried first (else None)."""
    key: str
    bottom: float
    top: float
    trials: tuple
    floor: object = None

    @property
    def bounds(self):
        """(lo, hi) ns: the last interval, rebuilt from the outcomes."""
        if self.floor == 1:
            return self.bottom, self.bottom
        lo, hi = self.bottom, self.top
        for ok in self.trials:
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if ok else (mid, hi)
        return lo, hi

    @property
    def value(self):
        return self.bounds[1]

    @property
    def inside(self):
        """The figure is pinned inside the bracket: a pass and a fail were seen (the
        floor's fail counts), or the floor itself passed and nothing followed."""
        if self.floor == 1:
            return not self.trials
        return 1 in self.trials and (0 in self.trials or self.floor == 0)


@dataclass
class SeqData:
    cell: object
    corner: object
    timing: dict          # cell_rise, ... -> [[ns per load] per slew]
    q_power: dict         # rise_power, fall_power -> [[pJ]]
    clk_power: dict       # rise_power, fall_power -> [pJ per slew]
    d_power: dict         # when -> {rise_power, fall_power -> [pJ per slew]}
    caps: dict            # pin -> (rise, fall) pF
    leakage: list         # [(when, nW)]
    constraints: dict     # timing_type -> {rise_constraint, fall_constraint -> [[ns]]}
    widths: dict          # rise_constraint (high), fall_constraint (low) -> [ns]
    bisections: list = field(default_factory=list)
    refs: dict = field(default_factory=dict)     # (CLK slew, Q edge) -> ns

    @property
    def leakage_avg(self):
        return sum(v for _, v in self.leakage) / len(self.leakage)


# window -> the (CLK, D, Q) state after its edge
AFTER = {"cr0": (1, 0, 0), "cf0": (0, 0, 0), "cr1": (1, 1, 1), "cf1": (0, 1, 1),
         "dr0": (0, 1, 0), "df0": (0, 0, 0), "dr1": (1, 1, 0), "df1": (1, 0, 0)}


def leakage(res, vdd):
    """{(CLK, D, Q): nW}; Q must sit at its state's rail."""
    out = {}
    for _, st in sw.LEAK_STEPS:
        w = "leak.{}_l" + "".join(map(str, st))
        _rail(res[w.format("z")], st[2], vdd, w.format("z"))
        out[st] = -vdd * res[w.format("i")] * 1e9
    return out


def _rail(z, level, vdd, what):
    if not (z > (1 - SWING) * vdd if level else z < SWING * vdd):
        raise RuntimeError(f"{what}: Q at {z} V, not at the rail the clock sent it to")


def energy(res, key, vdd, leak_nw, span, swing_pf=0.0):
    """pJ: VPWR's energy `key` less leakage over `span` s and half C*V^2 of a swing."""
    e = -vdd * res[key] - leak_nw * 1e-9 * span
    return (e - 0.5 * swing_pf * 1e-12 * vdd ** 2) * 1e12


def _win(res, key, name, tran, vdd, leak):
    t0, t1 = tran.windows[name]
    return energy(res, f"{key}.e_{name}", vdd, leak[AFTER[name]], t1 - t0)


def inputs(res, items, vdd, leak, cell):
    """(clk_power, d_power, caps) from the pow<i> transients."""
    trans = {key: item for _, key, item, _ in items}
    clock, data = pins(cell)
    clk = {"rise_power": [], "fall_power": []}
    dpow = {f"!{clock}": {"rise_power": [], "fall_power": []},
            clock: {"rise_power": [], "fall_power": []}}
    for i in range(len(cc.SLEWS)):
        e = {}
        for key in (f"pow{i}", f"poh{i}"):
            e |= {w: _win(res, key, w, trans[key], vdd, leak) for w in trans[key].windows}
        clk["rise_power"].append((e["cr0"] + e["cr1"]) / 2)
        clk["fall_power"].append((e["cf0"] + e["cf1"]) / 2)
        for level, w in ((f"!{clock}", "0"), (clock, "1")):
            dpow[level]["rise_power"].append(e["dr" + w])
            dpow[level]["fall_power"].append(e["df" + w])

    def q(w):
        return res[f"pow0.c_{w}"] / vdd * 1e12
    caps = {clock: (-(q("cr0") + q("cr1")) / 2, (q("cf0") + q("cf1")) / 2),
            data: (-q("dr0"), q("df0"))}
    return clk, dpow, caps


def settled(res, key, e, vdd):
    """Edge e of a table or reference transient (0: Q rises, 1: Q falls) ended at its rail."""
    _rail(res[f"{key}.z{e}"], 1 - e, vdd, f"{key} edge {e}")


def outputs(res, items, vdd, leak, clk_rise):
    """(timing, q_power) tables over TABLE_SLEWS x TABLE_LOADS; clk_rise: CLK's
    rise_power per SLEWS point."""
    trans = {key: item for _, key, item, _ in items}
    names = ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition",
             "fall_power")
    tabs = {n: [[0.0] * len(TABLE_LOADS) for _ in TABLE_SLEWS] for n in names}
    for i, slew in enumerate(TABLE_SLEWS):
        k = cc.SLEWS.index(slew)
        for j, load in enumerate(TABLE_LOADS):
            key, tran = f"tab{i}.{j}", trans[f"tab{i}.{j}"]
            for e, (edge, st) in enumerate((("rise", (1, 1, 1)), ("fall", (1, 0, 0)))):
                settled(res, key, e, vdd)
                t0, t1 = tran.edges[e].energy
                tabs[f"cell_{edge}"][i][j] = res[f"{key}.y{e}"] * 1e9
                tabs[f"{edge}_transition"][i][j] = res[f"{key}.s{e}"] * 1e9
                tabs[f"{edge}_power"][i][j] = energy(res, f"{key}.e{e}", vdd, leak[st],
                                                     t1 - t0, load) - clk_rise[k]
    timing = {n: tabs[n] for n in names if not n.endswith("power")}
    return timing, {n: tabs[n] for n in ("rise_power", "fall_power")}


def _outcome(res, key):
    if res.get(key) not in (0.0, 1.0):
        raise RuntimeError(f"sequential bench: trial {key} gave {res.get(key)}")
    return int(res[key])


def bisections(res, items):
    """[Bisection] of every search, its trials exactly as the bench echoed them."""
    steps, _ = rule()
    out = []
    for kind, key, item, _ in items:
        if kind != "search":
            continue
        floor = _outcome(res, f"{key}.f") if item.floor else None
        n = 0 if floor == 1 else steps
        trials = tuple(_outcome(res, f"{key}.s{k}") for k in range(n))
        if f"{key}.s{n}" in res:
            raise RuntimeError(f"{key}: more than {n} trials ran")
        out.append(Bisection(key, item.bottom * 1e9, item.top * 1e9, trials, floor))
    return out


def constraints(found):
    """(setup/hold tables [[ns per D slew] per CLK slew], widths [ns per CLK slew of
    WSLEWS])."""
    by = {b.key: b.value for b in found}
    n = len(CSLEWS)
    cons = {kind: {t: [[by[f"{kind}.{t}.{i}.{j}"] for j in range(n)] for i in range(n)]
                   for t, _ in EDGES} for kind, _ in CONSTRAINTS}
    widths = {t: [by[f"min_pulse_width.{t}.{i}"] for i in range(len(WSLEWS))]
              for t, _ in WIDTHS}
    return cons, widths


def references(res, vdd):
    """{(CLK slew ns, Q edge): ns} the bisections compared with (Q settled in each)."""
    out = {}
    for i, c in enumerate(REF_SLEWS):
        for j, edge in enumerate(("rise", "fall")):
            settled(res, f"ref{i}", j, vdd)
            out[(c, edge)] = res[f"ref{i}.y{j}"] * 1e9
    return out


def collect(cell, corner, res, items):
    """SeqData of `cell` at `corner` from the bench's echoes `res` of plan `items`."""
    vdd = corner.vdd
    leak = leakage(res, vdd)
    clk, dpow, caps = inputs(res, items, vdd, leak, cell)
    timing, qpow = outputs(res, items, vdd, leak, clk["rise_power"])
    found = bisections(res, items)
    cons, widths = constraints(found)
    lk = [(leak_when(cell, tuple(st.values())), leak[tuple(st.values())])
          for st in states(("c", "d", "q"))]
    return SeqData(cell, corner, timing, qpow, clk, dpow, caps, lk, cons, widths, found,
                   references(res, vdd))
