"""What the sequential bench runs per corner, in order: the transients (leakage, input
power, CLK -> Q tables, references) and the bisections (setup, hold, pulse widths), and the
control block that runs them (seq.py states the criterion)."""
import math

from egret import spec
from egret.char import corners as cc, seqbench as sb, seqwave as sw
from egret.char.logic import when

# ns: the constraint tables' CLK and D slews: hd's vio_3_3_1 (0.01, 0.5, 1.5) and the
# datasheet's slew, where the Verilog specify block reads them: between hd's points a
# straight line read the ACFF's hold at 0.05 ns 14% (12 ps) off its plain bench.
CSLEWS = (0.01, cc.VIEW_SLEW, 0.5, 1.5)


def knee(lo, hi, ratio):
    """ns: lo, lo * ratio, ... up to the first point at or past hi (3 significant digits)."""
    n = math.ceil(math.log(hi / lo) / math.log(ratio) - 1e-9)
    return tuple(float(f"{lo * ratio ** k:.3g}") for k in range(n + 1))


# min_pulse_width's CLK slews.  The width meets the CLK ramp rc = slew / 0.6 (the floor: a
# narrower pulse does not reach the rail) and is rc, linear, beyond: a bend.  On the TGFF it
# is nearly flat below the bend, a sharp knee at 0.05-0.2 ns (ff high pulse to ss low
# pulse).  The ACFF's low pulse writes its master through p pass gates that open only near
# the end of CLK's fall, so its width grows with the ramp (0.8 of it) and meets it only at
# 1.2-1.3 ns.  A straight line between points r apart reads a sharp knee up to
# (sqrt(r) - 1) / (sqrt(r) + 1) of the width high: hd's three points (CSLEWS) read it at the
# datasheet's 0.05 ns 1.44x (tt high pulse) to 1.64x (ff) the plain bench's width, the 8
# SLEWS (r = 2.05) 1.10x (ff).  So the index steps by WRATIO (5.6% for a sharp knee) from
# the datasheet's slew (corners.VIEW_SLEW, where the Verilog $width and the datasheet read
# it: a point, exact) to past WKNEE and on to the last slew of SLEWS, with SLEWS's first
# below: every width between points lies within 2.7% of the plain bench's (0.01-0.3 ns in
# 0.01 ns steps, tt, ss, ff, TGFF).
WRATIO = 1.25
WKNEE = 1.2                   # ns: the last point below SLEWS's end the steps reach (1.42)
WSLEWS = (cc.SLEWS[0], *knee(cc.VIEW_SLEW, WKNEE, WRATIO), cc.SLEWS[-1])
assert WSLEWS[-2] < WSLEWS[-1], "the knee points must stop below the last slew"
REF_SLEWS = tuple(sorted(set(CSLEWS) | set(WSLEWS)))   # CLK slews with a reference run
CLOAD = cc.VIEW_LOAD          # pF on Q while constraints are found: the datasheet's load
TABLE_SLEWS = cc.SLEWS
TABLE_LOADS = cc.LOADS
CONSTRAINTS = (("setup_rising", sw.setup), ("hold_rising", sw.hold))
EDGES = (("rise_constraint", "rise"), ("fall_constraint", "fall"))
WIDTHS = (("rise_constraint", 1), ("fall_constraint", 0))   # high pulse, low pulse


def rule():
    """(bisection steps, CLK -> Q pushout) of spec.yaml."""
    lib = spec.load()["liberty"]
    return int(lib["bisection_steps"]), float(lib["constraint_pushout"])


def pins(cell):
    """(clock, data) pins of flip-flop `cell`."""
    (data,) = [p for p in cell.inputs if p != cell.clock]
    return cell.clock, data


def leak_when(cell, state):
    """Liberty `when` of a leakage state (CLK, D, Q levels)."""
    clock, data = pins(cell)
    return when(dict(zip((clock, data, cell.outputs[0]), state)))


def plan(cell, corner):
    """[(kind, key, item, extra)]: the bench's transients and bisections, in run order."""
    vdd = corner.vdd
    items = [("run", "leak", sw.leak(vdd), None)]
    items += [("run", f"pow{i}", sw.power(vdd, s), None) for i, s in enumerate(cc.SLEWS)]
    items += [("run", f"poh{i}", sw.power(vdd, s, sw.HIGH_STEPS), None)
              for i, s in enumerate(cc.SLEWS)]
    items += [("run", f"tab{i}.{j}", sw.table(vdd, s, c), None)
              for i, s in enumerate(TABLE_SLEWS) for j, c in enumerate(TABLE_LOADS)]
    items += [("keep", f"ref{i}", sw.reference(vdd, c, CLOAD), [f"rq{i}1", f"rq{i}0"])
              for i, c in enumerate(REF_SLEWS)]
    for kind, make in CONSTRAINTS:
        for table, edge in EDGES:
            for i, c in enumerate(CSLEWS):
                for j, d in enumerate(CSLEWS):
                    items.append(("search", f"{kind}.{table}.{i}.{j}",
                                  _refs(make(vdd, edge, c, d, CLOAD), c), None))
    for table, level in WIDTHS:
        for i, c in enumerate(WSLEWS):
            items.append(("search", f"min_pulse_width.{table}.{i}",
                          _refs(sw.width(vdd, level, c, CLOAD), c), None))
    return items


def _refs(search, slew):
    """`search` comparing each Q edge with the reference of CLK slew `slew` (ns) and its
    direction."""
    i = REF_SLEWS.index(slew)
    search.refs = [[f"rq{i}{e.to}" for e in t.edges] for t in search.trans]
    return search


def control(cell, corner, items):
    """The control commands and the keys of the figures every run must echo (a
    bisection's trials are checked by seqfig)."""
    steps, pushout = rule()
    cmds = []
    for kind, key, item, extra in items:
        if kind == "search":
            cmds += sb.search_cmds(key, item, cell, corner.vdd, steps, pushout)
        elif kind == "run":
            cmds += sb.run_cmds(key, item, cell, corner.vdd)
        else:
            cmds += sb.keep(key, item, cell, corner.vdd, extra)
    return cmds, sb.echoed(cmds)
