"""Liberty boolean functions: evaluate them and find the arcs and states to simulate."""
import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!()&|^*+']|\S)")


def tokens(expr):
    return [t for t in TOKEN.findall(expr) if t.strip()]


def evaluate(expr, values):
    """Value (0/1) of Liberty boolean `expr` (! ' & * | + ^, space = AND)."""
    toks = tokens(expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            take()
        elif t in ("0", "1"):
            v = int(t)
        else:
            v = values[t]
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = atom()
        while peek() not in (None, ")", "|", "+", "^"):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    return orx()


def states(inputs):
    """Every input assignment, hd's order (all ones first, as its leakage lists)."""
    for bits in itertools.product((1, 0), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when(state):
    return "&".join(p if v else "!" + p for p, v in state.items())


def sdf_cond(state):
    """The SDF condition of an input assignment, Verilog style (1'b0 / 1'b1)."""
    return " && ".join(f"{p}==1'b{v}" for p, v in state.items())


SENSES = ("positive_unate", "negative_unate")
COMB = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


@dataclass(frozen=True)
class Arc:
    pin: str          # related input
    out: str
    side: tuple       # ((pin, value), ...) for the other inputs, while measured
    sense: str        # positive_unate / negative_unate
    kind: str = COMB  # Liberty timing_type
    when: str = ""    # condition of its internal power (and timing, if combinational)
    edge: str = ""    # three-state arcs: the output edge measured (rise: Z->1 or 0->Z)
    start: tuple = ()  # three_state_enable: the side state driving the opposite level first

    @property
    def sdf_cond(self):
        """The timing group's SDF condition: a split combinational pair's only."""
        return sdf_cond(dict(self.side)) if self.when and self.kind == COMB else ""


def edges(arc):
    """Output edge on the input's rising and on its falling ramp."""
    return ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")


def _enabled(cell, out, st):
    z = cell.three_state.get(out)
    return z is None or not evaluate(z, st)


def _senses(cell, out, pin):
    """{sense: [side states giving it]} of `pin` -> `out`, in hd's state order, counting
    only states where `out` is driven (three_state false) at both levels of `pin`."""
    fn, found = cell.function[out], {}
    for side in states([p for p in cell.inputs if p != pin]):
        lo, hi = ({**side, pin: v} for v in (0, 1))
        if _enabled(cell, out, lo) and _enabled(cell, out, hi):
            if evaluate(fn, lo) != evaluate(fn, hi):
                sense = SENSES[0] if evaluate(fn, hi) else SENSES[1]
                found.setdefault(sense, []).append(side)
    return found


def arcs(cell):
    """The combinational arcs, each measured at the first side state (hd's order) that
    sensitizes it.  A (pin, output) pair whose sensitizing side states all give one sense
    gives one arc; a non-unate pair gives one arc per sense (positive first, as hd),
    conditioned (when, sdf_cond) on the side state it is measured at."""
    found = []
    for out in cell.function:
        for pin in cell.inputs:
            senses = _senses(cell, out, pin)
            split = len(senses) > 1
            for sense in (s for s in SENSES if s in senses):
                side = senses[sense][0]
                found.append(Arc(pin, out, tuple(side.items()), sense,
                                 when=when(side) if split else ""))
    return found


def _levels(cell, out, pin):
    """{output level when enabled: (side state, enabling level of pin)} for an enable
    pin of three-state `out`: the first side state (hd's order) per level."""
    z, fn, found = cell.three_state[out], cell.function[out], {}
    for side in states([p for p in cell.inputs if p != pin]):
        off = [evaluate(z, {**side, pin: v}) for v in (0, 1)]
        if off[0] != off[1]:
            on = off.index(0)
            found.setdefault(evaluate(fn, {**side, pin: on}), (side, on))
    return found


def tristate_arcs(cell):
    """Per three-state output and enable pin: the three_state_enable arc measured once
    per output edge (rise Z->1, fall Z->0), then the three_state_disable arc likewise
    (rise 0->Z, fall 1->Z).  The enable pin's sense: positive_unate when its rising
    edge enables, and the opposite for disabling."""
    found = []
    for out in cell.three_state:
        for pin in cell.inputs:
            lv = _levels(cell, out, pin)
            if len(lv) < 2:
                continue
            up = lv[1][1] == 1              # the enabling level is high
            en, dis = (SENSES if up else SENSES[::-1])
            for level, edge in ((1, "rise"), (0, "fall")):
                side = tuple(lv[level][0].items())
                found.append(Arc(pin, out, side, en, ENABLE, when(lv[level][0]), edge,
                                 tuple(lv[1 - level][0].items())))
            for level, edge in ((0, "rise"), (1, "fall")):
                side = tuple(lv[level][0].items())
                found.append(Arc(pin, out, side, dis, DISABLE, when(lv[level][0]), edge))
    return found
