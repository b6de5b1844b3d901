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


@dataclass(frozen=True)
class Arc:
    pin: str          # related input
    out: str
    side: tuple       # ((pin, value), ...) for the other inputs
    sense: str        # positive_unate / negative_unate


def edges(arc):
    """Output edge on the input's rising and on its falling ramp."""
    return ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")


def arcs(cell):
    """One sensitized arc per (input, output): the first side state that lets it through."""
    found = []
    for out, fn in cell.function.items():
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            for side in states(others):
                lo = evaluate(fn, {**side, pin: 0})
                hi = evaluate(fn, {**side, pin: 1})
                if lo != hi:
                    sense = "positive_unate" if hi else "negative_unate"
                    found.append(Arc(pin, out, tuple(side.items()), sense))
                    break
    return found
