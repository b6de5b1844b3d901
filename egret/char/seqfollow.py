"""Does a flip-flop's netlist follow its model?  One transient per corner (spec.yaml `flop`):

- a random D sequence (`seed`, `cycles`, at least MIN_CYCLES) clocked at `period`: CLK
  rises at (k + 1) periods and falls half a period later; D takes its next value a quarter
  period after each rising edge, while CLK is high, so that a latch open on the wrong phase
  passes it through and is caught.  Q is sampled SETTLED before each next rising edge and
  must lie within SWING of the rail the model gives: next_state read with D before edge k.
- then, for each stored value v (0, then 1): an edge stores v, D turns to !v (the closed
  gates then leak towards the wrong value), CLK stays high `idle_cycles` periods and low
  as many; Q is sampled before the end of every idle period and must stay at v's rail.
  `plan` may hold fewer values or levels, longer (a leak that needs more time than the spec's).

`margin` is one more point (spec.yaml flop.margin) the check runs at, past the corners.

The cell is a `Cell` with `clock`, one data input, `next_state` and its (first) output's
function of "IQ"; D, Q and CLK carry the cell's own pin names."""
import random
from dataclasses import dataclass
from pathlib import Path

from egret import kit, spec
from egret.char.bench import RAILS
from egret.char.check import within
from egret.char.corners import Corner
from egret.char.follow import EDGE, LOAD, SETTLED, SWING, run_deck
from egret.char.logic import evaluate
from egret.signoff.extract import ports

MIN_CYCLES = 64       # the least number of random cycles
NS = 1e-9
STEPS_PER_PERIOD = 5  # the largest step is a fifth of the period (edges are PWL breakpoints;
                      # a quarter of the old step moved no sample and no verdict)


@dataclass(frozen=True)
class Sample:
    tag: str          # "run <k>" or "hold <v> <high|low> <j>"
    t: float          # s
    want: int         # the output's rail (0/1)


@dataclass(frozen=True)
class Plan:
    clk: tuple        # ((t, level), ...): CLK changes (s), the first at t = 0 its start level
    d: tuple          # D's, alike
    samples: tuple
    stop: float


def flop():
    return spec.load()["flop"]


def margin():
    """spec.yaml's flop.margin: a point beyond the characterized corners (the slowest
    model, a lower supply) the function check also runs at; never characterized."""
    m = flop()["margin"]
    return Corner(m["name"], m["model"], float(m["vdd"]), float(m["temp"]))


def bits(n, seed):
    rnd = random.Random(seed)
    return [rnd.randrange(2) for _ in range(n)]


def captured(cell, d, out=None):
    """The output's value after an edge with D = d: the model's next_state, then Q(IQ)."""
    out = out or cell.outputs[0]
    iq = evaluate(cell.next_state, {p: d for p in cell.inputs if p != cell.clock})
    return evaluate(cell.function[out], {"IQ": iq})


def _run(cell, ds, p, after):
    """CLK, D and samples of the random run; D turns to `after` after its last edge."""
    clk, d, samples = [(0.0, 0)], [(0.0, ds[0])], []
    for k, v in enumerate(ds):
        t = (k + 1) * p
        clk += [(t, 1), (t + p / 2, 0)]
        d.append((t + p / 4, ds[k + 1] if k + 1 < len(ds) else after))
        samples.append(Sample(f"run {k}", t + p - SETTLED, captured(cell, v)))
    return clk, d, samples


def _hold(cell, v, t, p, idle, phases):
    """An edge at t stores v, D turns to !v; CLK stays at each level of `phases` `idle`
    periods (else half a period).  Returns CLK, D, samples and the end."""
    span = {lv: idle * p if lv in phases else p / 2 for lv in ("high", "low")}
    start = {"high": t, "low": t + span["high"]}
    samples = [Sample(f"hold {v} {lv} {j}", start[lv] + (j + 1) * p - SETTLED, captured(cell, v))
               for lv in phases for j in range(idle)]
    return [(t, 1), (start["low"], 0)], [(t + p / 4, 1 - v)], samples, start["low"] + span["low"]


def plan(cell, f=None, held=(0, 1), phases=("high", "low")):
    """The stimulus and samples of one run (times in s): the random run, then the idle
    clock at each level of `phases` holding each value of `held` in turn."""
    f = f or flop()
    n, idle, p = int(f["cycles"]), int(f["idle_cycles"]), float(f["period"]) * NS
    if n < MIN_CYCLES:
        raise ValueError(f"flop.cycles {n} < {MIN_CYCLES}")
    if any(a == b for a, b in zip(held, held[1:])):
        raise ValueError(f"held values {held} must alternate: D after one is the next")
    ds = bits(n, f["seed"])
    clk, d, samples = _run(cell, ds, p, held[0])
    t = (n + 1) * p
    for v in held:
        c, x, s, t = _hold(cell, v, t, p, idle, phases)
        clk, d, samples = clk + c, d + x, samples + s
    return Plan(tuple(clk), tuple(d), tuple(samples), t)


EVERY = {(0, 0), (0, 1), (1, 0), (1, 1)}     # (Q before, Q after) an edge


def transitions(pl):
    """{(Q before, Q after)} over the random run's edges: EVERY, for the run to cover them."""
    run = [s.want for s in pl.samples if s.tag.startswith("run")]
    return set(zip(run, run[1:]))


def pwl(changes, vdd):
    """A PWL from level changes: each ramps over EDGE from its time."""
    pts, level = [f"0 {changes[0][1] * vdd}"], changes[0][1]
    for t, v in changes[1:]:
        if v != level:
            pts += [f"{t:.6e} {level * vdd}", f"{t + EDGE:.6e} {v * vdd}"]
            level = v
    return "PWL(" + "\n+ ".join(pts) + ")"


def tmax():
    return float(flop()["period"]) * NS / STEPS_PER_PERIOD


def deck(cell, spice, corner, pl):
    node = {p: p.lower() for p in (*cell.inputs, *cell.outputs)}
    order = ports(spice, cell.name)
    data = next(p for p in cell.inputs if p != cell.clock)
    out = cell.outputs[0].lower()
    lines = [f"* {cell.name} follows a random D sequence and holds through an idle clock"
             f" at {corner.name}",
             f".lib \"{kit.models()}\" {corner.model}", f".include \"{Path(spice).resolve()}\"",
             f".temp {corner.temp}", f"Vpwr vpwr 0 {corner.vdd}",
             f"Vclk {node[cell.clock]} 0 {pwl(pl.clk, corner.vdd)}",
             f"Vd {node[data]} 0 {pwl(pl.d, corner.vdd)}",
             f"X1 {' '.join(RAILS.get(p) or node[p] for p in order)} {cell.name}",
             f"Cload {out} 0 {LOAD}",
             ".control", f"tran {EDGE / 5:.3e} {pl.stop:.6e} 0 {tmax():.3e}"]
    for i, s in enumerate(pl.samples):
        lines += [f"meas tran s{i} find v({out}) at={s.t:.6e}", f'echo "R {i} s $&s{i}"']
    return lines + ["quit", ".endc", ".end"]


def simulate(cell, spice, corner, run, pl=None):
    """{sample index: V} from one ngspice run (folder `run`)."""
    pl = pl or plan(cell)
    name = f"seq_{corner.name}"
    got = {k: v for (k, _), v in run_deck(run, name, deck(cell, spice, corner, pl)).items()}
    if len(got) != len(pl.samples):
        raise RuntimeError(f"ngspice gave {len(got)}/{len(pl.samples)} samples, see "
                           f"{Path(run) / (name + '.log')}")
    return got


def off(pl, corner, got):
    """[(sample, V or None, |V - rail| / VDD)] of every sample."""
    out = []
    for i, s in enumerate(pl.samples):
        v = got.get(i)
        out.append((s, v, None if v is None else abs(v - s.want * corner.vdd) / corner.vdd))
    return out


def misses(pl, corner, got, kind=""):
    """[(sample, V)] off their rail by more than SWING (samples whose tag starts with
    `kind`)."""
    return [(s, v) for s, v, x in off(pl, corner, got) if s.tag.startswith(kind)
            and (x is None or not within(abs(v - s.want * corner.vdd), SWING * corner.vdd))]


def worst(pl, corner, got, kind=""):
    """The largest distance of a sample from its rail, in VDD (None: a sample missing)."""
    xs = [x for s, v, x in off(pl, corner, got) if s.tag.startswith(kind)]
    return None if None in xs else max(xs)
