"""Checks of a flip-flop's Liberty group and of the bisections that found its constraints.
Each returns a list of misses (empty: it passes).

form: the ff group (state variables, clocked_on, next_state), clock : "true" on the clock
only, Q's function and rising_edge arc, D's setup_rising and hold_rising, CLK's
min_pulse_width (with the criterion as violation_delay_degrade_pct), internal power on
every pin, leakage for each (CLK, D, Q) state once and their mean, capacitances and
max_capacitance.  sizes: every table as large as issue 7 asks (MIN_*), its values filling
its indices, every number finite.  bend: each min_pulse_width table has become the CLK
ramp before its last dense point.  brackets: each bisection ran exactly the spec's steps
and saw both outcomes (its edge is strictly inside its bracket).  records: the Liberty's
constraints are the bisections' figures.
"""
import itertools
import math

from egret.char import corners as cc, libparse as lp
from egret.char.logic import evaluate
from egret.char.seqlib import state_vars
from egret.char.seqplan import pins, rule

MIN_DELAY = (5, 5)        # CLK -> Q tables and Q's power: clock slew x load
MIN_CONSTRAINT = (3, 3)   # setup and hold: CLK slew x D slew
MIN_WIDTH = 3             # min_pulse_width: CLK slews
MIN_POWER_IN = 3          # CLK's and D's internal power: slews
RECORD_TOL = 1e-9         # ns: the Liberty prints 10 decimals
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT = ("rise_constraint", "fall_constraint")
POWER = ("rise_power", "fall_power")


def _one(group, kind, what, miss, name=None):
    got = group.find(kind, name)
    if len(got) != 1:
        miss.append(f"{what}: {len(got)} {kind} {name or ''}".rstrip())
        return None
    return got[0]


def _arc(pin, kind, clock, tables, miss):
    arcs = lp.timing(pin, kind, clock)
    if len(arcs) != 1:
        miss.append(f"pin {pin.args[0]}: {len(arcs)} {kind} arcs related to {clock}")
        return None
    for t in tables:
        _one(arcs[0], t, f"{pin.args[0]} {kind}", miss)
    return arcs[0]


def _degrade(arc, miss):
    want = rule()[1] * 100
    got = arc.attrs.get("violation_delay_degrade_pct")
    if got is None or abs(float(got) - want) > 1e-9:
        miss.append(f"{arc.attrs.get('timing_type')}: violation_delay_degrade_pct {got}, "
                    f"the spec's pushout is {want}")


def _ff(c, cell, miss):
    ff = _one(c, "ff", "cell", miss)
    if ff is None:
        return
    if tuple(ff.args) != state_vars(cell):
        miss.append(f"ff state variables {ff.args}")
    for attr, want in (("clocked_on", cell.clock), ("next_state", cell.next_state)):
        if ff.attrs.get(attr) != want:
            miss.append(f"ff {attr} {ff.attrs.get(attr)!r}, not {want!r}")


def _leakage(c, cell, miss):
    clock, data = pins(cell)
    names = (clock, data, cell.outputs[0])
    groups = c.find("leakage_power")
    hits = {}
    for g in groups:
        for bits in itertools.product((0, 1), repeat=3):
            if evaluate(g.attrs.get("when", "1"), dict(zip(names, bits))):
                hits[bits] = hits.get(bits, 0) + 1
    if len(groups) != 8 or sorted(hits.values()) != [1] * 8:
        miss.append(f"leakage: {len(groups)} groups covering {len(hits)} of the 8 states once")
    vals = [float(g.attrs["value"]) for g in groups]
    avg = float(c.attrs.get("cell_leakage_power", "nan"))
    if not vals or not math.isclose(avg, sum(vals) / len(vals), rel_tol=1e-6):
        miss.append(f"cell_leakage_power {avg} is not the states' mean")


def _pins(c, cell, miss):
    clock, data = pins(cell)
    q = cell.outputs[0]
    for p, flag in ((clock, "true"), (data, "false")):
        pin = _one(c, "pin", "cell", miss, p)
        if pin is None:
            continue
        if pin.attrs.get("clock") != flag:
            miss.append(f"pin {p}: clock {pin.attrs.get('clock')!r}, not {flag!r}")
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if float(pin.attrs.get(a, 0)) <= 0:
                miss.append(f"pin {p}: no {a}")
        if not pin.find("internal_power"):
            miss.append(f"pin {p}: no internal_power")
        kinds = ("min_pulse_width",) if p == clock else ("setup_rising", "hold_rising")
        for kind in kinds:
            arc = _arc(pin, kind, clock, CONSTRAINT, miss)
            if arc is not None:
                _degrade(arc, miss)
    out = _one(c, "pin", "cell", miss, q)
    if out is None:
        return
    if out.attrs.get("function") != cell.function[q]:
        miss.append(f"pin {q}: function {out.attrs.get('function')!r}")
    arc = _arc(out, "rising_edge", clock, TIMING, miss)
    if arc is not None and arc.attrs.get("timing_sense") != "non_unate":
        miss.append(f"pin {q}: timing_sense {arc.attrs.get('timing_sense')!r}")
    if len([g for g in out.find("internal_power") if g.attrs.get("related_pin") == clock]) != 1:
        miss.append(f"pin {q}: not one internal_power related to {clock}")
    if float(out.attrs.get("max_capacitance", 0)) <= 0:
        miss.append(f"pin {q}: no max_capacitance")


def form_misses(lib, cell):
    """The flip-flop's groups and attributes, in the Liberty library group `lib`."""
    miss = []
    c = _one(lib, "cell", "library", miss, cell.name)
    if c is None:
        return miss
    _ff(c, cell, miss)
    _leakage(c, cell, miss)
    _pins(c, cell, miss)
    return miss


def _shape(g, least, what, miss):
    idx, rows = lp.grid(g)
    sizes = tuple(len(x) for x in idx)
    if len(sizes) != len(least) or any(n < m for n, m in zip(sizes, least)):
        miss.append(f"{what}: {'x'.join(map(str, sizes))} points, at least "
                    f"{'x'.join(map(str, least))}")
    want = [sizes[1]] * sizes[0] if len(sizes) == 2 else [sizes[0]] if sizes else []
    if [len(r) for r in rows] != want:
        miss.append(f"{what}: values {[len(r) for r in rows]} do not fill the indices {sizes}")
    if not all(math.isfinite(x) for r in idx + rows for x in r):
        miss.append(f"{what}: a value is not finite")


def _tables(group, kinds, least, what, miss):
    for k in kinds:
        for g in group.find(k):
            _shape(g, least, f"{what} {k}", miss)


def size_misses(lib, cell):
    """Every table of the flip-flop's timing and power groups, in `lib`."""
    miss = []
    c = lib.one("cell", cell.name)
    clock, data = pins(cell)
    for p in (clock, data):
        pin = c.one("pin", p)
        for g in pin.find("internal_power"):
            _tables(g, POWER, (MIN_POWER_IN,), f"{p} power", miss)
        least = (MIN_WIDTH,) if p == clock else MIN_CONSTRAINT
        for t in pin.find("timing"):
            _tables(t, CONSTRAINT, least, f"{p} {t.attrs.get('timing_type')}", miss)
    out = c.one("pin", cell.outputs[0])
    for t in out.find("timing"):
        _tables(t, TIMING, MIN_DELAY, f"{cell.outputs[0]} {t.attrs.get('timing_type')}", miss)
    for g in out.find("internal_power"):
        _tables(g, POWER, MIN_DELAY, f"{cell.outputs[0]} power", miss)
    return miss


# A pulse width meets the CLK ramp (slew / corners.RAMP, the narrowest full-swing pulse) at
# some slew and is the ramp beyond: a bend.  The table's points are dense (seqplan.WSLEWS)
# up to its last segment, and a line is exact only where the width is the ramp at both ends
# of a segment.  So the last index and the BEND_POINTS - 1 points below it must each be the
# ramp (to RECORD_TOL): the bend lies below them, where a segment straddling it is short.
BEND_POINTS = 2


def _bend(kind, g):
    """Misses of one min_pulse_width table group `g` (rise/fall_constraint `kind`)."""
    idx, rows = lp.grid(g)
    idx, row = (idx or [[]])[0], (rows or [[]])[0]
    if len(idx) < BEND_POINTS or len(row) != len(idx):
        return [f"min_pulse_width {kind}: {len(idx)} points, no bend to find"]
    return [f"min_pulse_width {kind}: {w} ns at {s} ns is not the CLK ramp "
            f"{s / cc.RAMP:.10f}: the bend lies beyond the dense points"
            for s, w in list(zip(idx, row))[-BEND_POINTS:]
            if not abs(w - s / cc.RAMP) <= RECORD_TOL]


def bend_misses(lib, cell):
    """CLK's min_pulse_width tables whose bend lies beyond their dense points: one of the
    last BEND_POINTS widths is not its CLK ramp."""
    clock, _ = pins(cell)
    return [m for arc in lp.timing(lp.cell(lib, cell.name).one("pin", clock), "min_pulse_width")
            for kind in CONSTRAINT for g in arc.find(kind) for m in _bend(kind, g)]


def bracket_misses(bisections, steps=None):
    """Each bisection ran `steps` (the spec's) trials and its edge lies strictly inside its
    bracket: it saw a pass and a fail (all passes or all fails leave it at an end; a floor
    tried first and failed counts as a fail).  A floor that passed is the figure, with no
    trial after it."""
    steps = rule()[0] if steps is None else steps
    miss = []
    for b in bisections:
        if not (math.isfinite(b.bottom) and math.isfinite(b.top) and b.bottom < b.top):
            miss.append(f"{b.key}: bracket [{b.bottom}, {b.top}]")
        elif b.floor == 1:
            if b.trials:
                miss.append(f"{b.key}: {len(b.trials)} trials after its floor passed")
        elif len(b.trials) != steps:
            miss.append(f"{b.key}: {len(b.trials)} trials, not {steps}")
        elif not b.inside:
            end = "top" if 1 not in b.trials else "bottom"
            miss.append(f"{b.key}: at the bracket's {end} ({b.value:.4f} ns)")
    return miss


def _entry(c, cell, key):
    """The Liberty figure a bisection key names: kind.table.i[.j] (ns)."""
    kind, table, *ij = key.split(".")
    clock, data = pins(cell)
    pin = c.one("pin", clock if kind == "min_pulse_width" else data)
    (arc,) = lp.timing(pin, kind, clock)
    _, rows = lp.grid(arc.one(table))
    return rows[int(ij[0])][int(ij[1])] if len(ij) == 2 else rows[0][int(ij[0])]


def record_misses(lib, cell, bisections):
    """Constraints of `lib` that are not the bisections' figures (and the converse)."""
    c = lib.one("cell", cell.name)
    miss = []
    for b in bisections:
        got = _entry(c, cell, b.key)
        if not abs(got - b.value) <= RECORD_TOL:
            miss.append(f"{b.key}: Liberty {got}, bisection {b.value}")
    clock, data = pins(cell)
    n = sum(len(lp.grid(t.one(k))[1]) * len(lp.grid(t.one(k))[1][0])
            for p in (clock, data) for t in c.one("pin", p).find("timing") for k in CONSTRAINT)
    if n != len(bisections):
        miss.append(f"{n} constraint figures, {len(bisections)} bisections")
    return miss
