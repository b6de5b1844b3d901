"""Stimuli of the sequential bench: each transient's CLK and D waveforms and the Q edges
it measures.

Every transient starts from CLK = 0 and D at its first level and loads that level into
Q with a fast CLK pulse (INIT), so that each starts from a known state whatever DC
solution the two latches took.  Set-up edges (D changing far from any CLK edge) are fast
too; the edges under test have the table's slew (a linear ramp of slew / 0.6 rail to
rail, corners.py).  Times are seconds, levels volts; a time or level given as a name is a
vector the bench's control block computes from a bisection's trial value `bm` (s).
"""
from dataclasses import dataclass, field

from egret.char import corners as cc
from egret.char.bench import SETTLE, SETTLE_PER_F

T0 = 0.1e-9          # s, the INIT pulse's rise
INIT_HIGH = 0.5e-9   # s, its high time
GAP = SETTLE         # s, quiet time after a set-up edge
# s, from a set-up edge of D to the next CLK edge (a D edge the master must have taken by
# then): longer than the slowest flop's setup time.  The ACFF's master is written through
# p pass gates against its keeper: D falling needs 0.5-0.6 ns at tt and 0.6-0.8 ns at ss
# before CLK rises (R+C extraction), 5-6 times the TGFF's, as Maruoka 2018 Table 2 reports
# for its ACFF; 0.5 ns left Q at the old level.
DLEAD = 1.5e-9
QWAIT = 1e-9         # s, after a CLK ramp under test ends: Q has settled (ss: its 50% <= 0.45 ns)
STOP = 0.1e-9        # s, a transient runs this long past its last window
EPS = 1e-15          # s, a pulse's least crest: PWL times must increase (1 fs wider)
# The largest step of a power transient (Q holds, no load): PSTEP0 plus 1/PSTEP_RAMPS of
# the ramp under test, at most TMAX.  The supply's spikes at a fast edge are narrower than
# ngspice's error control follows: at 10 ps steps D's rise with CLK high (ff, 0.042 ns)
# read 0.339 fJ against 0.257 fJ at 1 ps; with this rule every input energy at tt, ss
# and ff lies within 0.04 fJ (0.2%) of 1 ps steps.
PSTEP0 = 2e-12       # s
PSTEP_RAMPS = 100
TMAX = 10e-12        # s
# The largest step of a CLK -> Q table transient: 1/EDGE_STEPS of the fastest Q edge
# expected on its load, EDGE0 + EDGE_PER_F * load (the 20-80% time of the TGFF's ff fall,
# the fastest: 18 ps at 0.5 fF, 37 at 5 fF, 104 at 22.7 fF), and at most QTMAX.
# ngspice's error control alone does not resolve a fast edge: at 10 ps steps the ff
# fall_transition at (1.5 ns, 0.5 fF) read 20.2 ps against 18.1 ps at 0.25 ps steps (11%
# high); at 1/10 of the edge every transition is within 0.5% of 0.25 ps steps.  The cell's
# inside moves in tens of ps whatever the load: at 20 ps steps CLK -> Q on 47-100 fF is within
# 1.4 ps of 1 ps steps (at 41 ps, 1/10 of the 0.1 pF edge: 6 ps, ff cell_fall).
EDGE0 = 15e-12       # s
EDGE_PER_F = 4e3     # s/F
EDGE_STEPS = 10
QTMAX = 20e-12       # s


def ramp(slew):
    """s: rail-to-rail time of a ramp of 20-80 `slew` (ns)."""
    return slew * 1e-9 / cc.RAMP


FAST = ramp(cc.SLEWS[0])


def window(slew, load):
    """s: an edge's ramp plus the time its output takes to settle on `load` (pF)."""
    return ramp(slew) + SETTLE + SETTLE_PER_F * load * 1e-12


def qstep(load):
    """s: the largest time step of a transient timing Q's edges on `load` (pF)."""
    return min(QTMAX, (EDGE0 + EDGE_PER_F * load * 1e-12) / EDGE_STEPS)


def pstep(slew):
    """s: the largest time step of a power transient at `slew` (ns)."""
    return min(TMAX, PSTEP0 + ramp(slew) / PSTEP_RAMPS)


@dataclass(frozen=True)
class QEdge:
    """A Q edge a transient measures: Q moves to `to` (0/1) after the CLK rise whose 50%
    is at `at`; nothing before `after` counts; Q must be settled at `check` (each s, or a
    name).  `energy`: (t0, t1) s, VPWR's energy window, or None."""
    to: int
    at: object
    after: float
    check: float
    energy: tuple = None


@dataclass
class Tran:
    clk: list                          # PWL points [(t, v)]
    d: list
    stop: object                       # s, or a name
    load: float                        # pF on Q
    edges: list = field(default_factory=list)    # QEdge
    windows: dict = field(default_factory=dict)  # name -> (t0, t1): VPWR energy, input charge
    states: dict = field(default_factory=dict)   # name -> (t0, t1): VPWR's mean current, Q
    lets: list = field(default_factory=list)     # control lines run before each trial
    tmax: float = TMAX                           # s, largest time step
    opts: tuple = ()                             # ngspice options for this run alone


class Wave:
    """A PWL source built edge by edge (times increasing)."""

    def __init__(self, level):
        self.pts = [(0.0, level)]

    @property
    def level(self):
        return self.pts[-1][1]

    def edge(self, t, r, level):
        """An edge from the present level to `level` starting at t, r long; its end."""
        self.pts += [(t, self.level), (t + r, level)]
        return t + r

    def moved(self, a, b, level):
        """An edge between the named times a and b."""
        self.pts += [(a, self.level), (b, level)]


def loaded(t, load):
    """s: t, or later if Q, moved by a fast CLK rise at T0, has not yet had a window
    (its SETTLE plus SETTLE_PER_F per load) to settle on `load` (pF): at 0.1 pF Q was
    still falling from INIT when the table's CLK edge came (cell_rise 1130 ps, 1152 once
    settled)."""
    return max(t, T0 + window(cc.SLEWS[0], load))


def init(vdd, d0, load):
    """CLK and D waves after INIT has loaded d0 into Q on `load` (pF) (CLK back at 0); the
    time it is done."""
    clk, d = Wave(0.0), Wave(d0 * vdd)
    clk.edge(T0, FAST, vdd)
    return clk, d, loaded(clk.edge(T0 + INIT_HIGH, FAST, 0.0) + GAP, load)


def table(vdd, slew, load):
    """CLK -> Q at (slew, load): a CLK rise with D = 1 (Q rises), CLK falls, D falls, a
    CLK rise (Q falls); each rise's window is its energy window.  A rise comes DLEAD after
    D's set-up edge, not QUIET (power()): the tail it takes in is small beside the
    rise's energy (33-200 fJ): QUIET moves the energies by at most 0.12 fJ (0.4%, ss) and
    CLK -> Q by 0.33 ps, at 1.3-1.9x the tables' run time."""
    w, r = window(slew, load), ramp(slew)
    clk, d, t = init(vdd, 0, load)
    t = d.edge(t, FAST, vdd) + DLEAD
    clk.edge(t, r, vdd)
    edges = [QEdge(1, t + r / 2, t, t + w, (t, t + w))]
    t = clk.edge(t + w, r, 0.0) + GAP                  # Q holds: the inside settles
    t = d.edge(t, FAST, 0.0) + DLEAD
    clk.edge(t, r, vdd)
    edges.append(QEdge(0, t + r / 2, t, t + w, (t, t + w)))
    return Tran(clk.pts, d.pts, t + w + STOP, load, edges, tmax=qstep(load))


# Power runs.  The cell's nodes settle through subthreshold currents that decay as 1/t,
# so an edge's supply current keeps a tail long after its nodes have reached their rails;
# an edge measured while an earlier edge's tail still flows counts that tail as its own.
# So each measured edge starts QUIET after the ramp before it (measured or set-up) has
# ended.  D's rise with CLK high, the smallest edge (0.25-0.9 fJ), read at 0.01 ns 0.875,
# 1.081, 0.594 fJ (tt, ss, ff) 0.5 ns after the ramp before it; 0.751, 0.853, 0.519 fJ
# 3 ns after; 0.742, 0.842, 0.512 fJ 10 ns after: from 3 ns on, what is left (0.011 fJ)
# is under 2% of it and under 0.1% of every other input energy.
QUIET = 3e-9         # s
# s past its ramp, a measured D edge's window: the ACFF's master, written through p pass
# gates, finishes a D fall with CLK low 0.7-1 ns after the ramp; its energy from 1 ns to 3 ns
# after it was 0.34 fJ (ss), from 3 ns to 6 ns under 0.08 fJ at every corner
DWIN = 3e-9
# (pin, level, window name or None for a fast set-up edge) in run order from INIT's
# (CLK, D, Q) = (0, 0, 0); a window is named <pin c|d><edge r|f><the other pin's level>.
# CLK's rises with D held come first in their Q state, each after a CLK pulse with D
# held (INIT's, or the one loading Q = 1), as in a clock with D held: while CLK is low
# the master keeper's node between its clock nfet and its data nfet (mn) floats, a D
# pulse then leaves it at 0 (through the data nfet, MB high), and the next CLK rise
# charges it again from M: 1.6 fJ more at tt (20.45 against 18.83 fJ at 0.01 ns), however
# long the quiet time (3-10 ns).
POWER_STEPS = (("CLK", 1, "cr0"), ("CLK", 0, "cf0"), ("D", 1, "dr0"), ("D", 0, "df0"),
               ("D", 1, None), ("CLK", 1, None), ("CLK", 0, None),       # Q = 1
               ("CLK", 1, "cr1"), ("CLK", 0, "cf1"))
# D's edges with CLK high, in a run of their own from INIT, D held since its start: after
# a D pulse with CLK low, the ACFF's adaptive-coupling nodes (a1, b1: held only through a
# pass-like device while DB is high) still hold what that pulse left for microseconds, and
# its D rise with CLK high took 0.8 fJ (35%) more than from a settled state.
HIGH_STEPS = (("CLK", 1, None), ("D", 1, "dr1"), ("D", 0, "df1"))


def power(vdd, slew, steps=POWER_STEPS):
    """Input energies and charges at `slew`, Q holding, in the order of `steps`: a
    measured edge has the slew, starts QUIET after the last ramp and its window is its
    ramp plus SETTLE (CLK) or DWIN (D); a set-up edge is fast and starts DLEAD after the
    last ramp and after the last window (a CLK edge may follow a D edge)."""
    r = ramp(slew)
    clk, d, t = init(vdd, 0, 0.0)
    waves, end, win = {"CLK": clk, "D": d}, clk.pts[-1][0], {}
    for pin, level, name in steps:
        if name:
            t0 = max(t, end + QUIET)
            w = window(slew, 0.0) if pin == "CLK" else r + DWIN
            end, t = waves[pin].edge(t0, r, level * vdd), t0 + w
            win[name] = (t0, t)
        else:
            end = t = waves[pin].edge(max(t, end + DLEAD), FAST, level * vdd)
    return Tran(clk.pts, d.pts, t + STOP, 0.0, windows=win, tmax=pstep(slew))


# Leakage: the (CLK, D, Q) states in turn, each reached from the last by these edges
# (D first where Q must take D's new level) and held DWELL.
LEAK_STEPS = (((("CLK", 1),), (1, 0, 0)), ((("D", 1),), (1, 1, 0)),
              ((("CLK", 0),), (0, 1, 0)), ((("D", 0),), (0, 0, 0)),
              ((("D", 1), ("CLK", 1)), (1, 1, 1)), ((("D", 0),), (1, 0, 1)),
              ((("CLK", 0),), (0, 0, 1)), ((("D", 1),), (0, 1, 1)))
# s per state; leakage is VPWR's mean current over its second half.  A node a device
# leaves in subthreshold settles as 1/t (~35 fA/fF at 1 ms): after ns the current is still
# nA, 10 ms bring it within 0.01 pA of the DC one (the CDL: 0.007% off an op with the
# state set by .nodeset).  Taken in LEAK_STEP steps at most: the steps grow on their own.
DWELL = 10e-3
LEAK_STEP = DWELL / 20
# Gear integration and a 1 fA abstol on steps this long: trapezoidal integration rang on
# them (one ACFF state read -0.11 nW against 0.125 nW on Gear, which 1 s of dwell keeps)
LEAK_OPTS = ("method=gear", "abstol=1e-15")


def leak(vdd):
    """Every (CLK, D, Q) state held DWELL; windows named 'l<CLK><D><Q>'."""
    waves = {"CLK": Wave(0.0), "D": Wave(0.0)}
    t, win = T0, {}
    for edges, state in LEAK_STEPS:
        for pin, level in edges:
            t = waves[pin].edge(t, FAST, level * vdd) + DLEAD
        win["l" + "".join(map(str, state))] = (t + DWELL / 2, t + DWELL)
        t += DWELL
    return Tran(waves["CLK"].pts, waves["D"].pts, t + STOP, 0.0, states=win, tmax=LEAK_STEP,
                opts=LEAK_OPTS)


# -- constraints: transients whose moving edge the bisection places ------------------------

BRACKET = 1.5e-9     # s beyond the ramps: every bracket's half-width margin (the ACFF's
                     # setup, 0.6-0.8 ns at ss, lies beyond 0.5 ns)
# s, the constraint runs' largest time step (the references' too): a bisection compares
# delays taken alike, and its transients are mostly quiet waiting (half the time of 10 ps)
CTMAX = 20e-12


@dataclass
class Search:
    """A bisection over `bm` (s) in [bottom, top].  A trial runs `lets` (control lines
    computing the named times and levels from bm) and then each transient of `trans`; it
    passes when every Q edge of each comes no more than the pushout later than the
    reference delay named for it in `refs` ([[name per edge] per transient])."""
    trans: list
    bottom: float
    top: float
    refs: list
    lets: list
    floor: bool = False   # bottom is a floor, not a guess: tried first, and if it passes
                          # it is the figure (no more trials)


def _ifmax(name, other):
    """Control lines: name = max(name, other)."""
    return [f"if {other} gt {name}", f"let {name} = {other}", "end"]


def _moving(vdd, clk, d, t, c, dslew, to, sign):
    """A CLK rise of slew c and D's edge to `to` with D's 50% `bm` after the CLK's 50%
    (sign +1) or before it (-1); the earlier of the two edges starts at t.  Named: the
    CLK 50% tc, its ramp c0-c1, D's ramp ta-tb, the Q check time chk and the end stop.
    (Tran, bracket half-width)."""
    rc, rd = ramp(c), ramp(dslew)
    clk.moved("c0", "c1", vdd)
    d.moved("ta", "tb", to * vdd)
    lets = [f"let tc = {t + max(rc, rd) / 2:.12e}", f"let bx = {sign} * bm",
            "if bx lt 0", "let tc = tc - bx", "end", "let tdm = tc + bx",
            f"let c0 = tc - {rc / 2:.12e}", f"let c1 = c0 + {rc:.12e}",
            f"let ta = tdm - {rd / 2:.12e}", f"let tb = ta + {rd:.12e}",
            f"let chk = c1 + {QWAIT:.12e}", f"let bx = tb + {GAP:.12e}"]
    lets += _ifmax("chk", "bx") + [f"let stop = chk + {STOP:.12e}"]
    return Tran(clk.pts, d.pts, "stop", 0.0, tmax=CTMAX), (rc + rd) / 2 + BRACKET, lets


def setup(vdd, edge, c, dslew, load):
    """D moves to its new level (edge 'rise': 1) bm before the CLK rise's 50%; Q must
    take it.  (Search without refs, bracket half-width)"""
    new = int(edge == "rise")
    clk, d, t = init(vdd, 1 - new, load)
    tran, half, lets = _moving(vdd, clk, d, t, c, dslew, new, -1)
    tran.load, tran.edges = load, [QEdge(new, "tc", "c0", "chk")]
    return Search([tran], -half, half, [], lets)


def hold(vdd, edge, c, dslew, load):
    """D holds its old level (edge 'rise': 0) through the CLK rise and moves to the new
    one bm after the rise's 50%; Q must take the old."""
    new = int(edge == "rise")
    clk, d, t = init(vdd, new, load)
    t = d.edge(t, FAST, (1 - new) * vdd) + DLEAD
    tran, half, lets = _moving(vdd, clk, d, t, c, dslew, new, +1)
    tran.load, tran.edges = load, [QEdge(1 - new, "tc", "c0", "chk")]
    return Search([tran], -half, half, [], lets)


def _pulse_lets(rc, t):
    """Control lines shaping a full-swing pulse of 50% width bm (at least rc) and ramp rc
    from t: its corners p1..p3 (its crest EPS long at bm = rc), the 50% of its last edge
    tr, Q's check time chk and the end stop."""
    return [f"let p1 = {t + rc:.12e}", f"let bv = bm - {rc:.12e}",
            f"if bv lt {EPS:.1e}", f"let bv = {EPS:.1e}", "end",
            "let p2 = p1 + bv", f"let p3 = p2 + {rc:.12e}",
            f"let tr = {t + rc / 2:.12e} + bm", f"let chk = p3 + {QWAIT:.12e}",
            f"let stop = chk + {STOP:.12e}"]


def width(vdd, level, c, load):
    """A full-swing CLK pulse of 50% width bm at `level` (1: high, 0: low) that loads Q
    with D, in two transients: D = 1 (Q rises), D = 0 (Q falls).  The CLK rise that loads
    Q is the pulse's first edge (high) or its last (low, named tr).  A narrower pulse
    than the ramp rc does not reach the rail, so it is no pulse of that slew: the search
    starts at rc (its floor, hd's figure at slow slews).  (Search without refs)"""
    rc = ramp(c)
    base, crest = (1 - level) * vdd, level * vdd
    trans, starts = [], set()
    for to in (1, 0):
        if level:
            clk, d, t = init(vdd, 1 - to, load)
        else:
            clk, d = Wave(0.0), Wave((1 - to) * vdd)
            t = loaded(clk.edge(T0, FAST, vdd) + INIT_HIGH, load)
        t = d.edge(t, FAST, to * vdd) + DLEAD
        starts.add(t)
        clk.pts += [(t, base), ("p1", crest), ("p2", crest), ("p3", base)]
        at = t + rc / 2 if level else "tr"
        trans.append(Tran(clk.pts, d.pts, "stop", load, [QEdge(to, at, t, "chk")],
                          tmax=CTMAX))
    (t,) = starts                     # both pulses start alike: one set of lets
    return Search(trans, rc, rc + BRACKET, [], _pulse_lets(rc, t), floor=True)


def reference(vdd, c, load):
    """The CLK -> Q delays the bisections at CLK slew c compare with: table()'s."""
    tran = table(vdd, c, load)
    tran.tmax = CTMAX
    return tran
