"""ngspice benches: one process per cell and corner loads the models once and
runs every vector from its .control block (alterparam, reset, tran, meas).

Every input is a PWL source with two transitions, times and ramps set per vector (a
ramp is the 20-80 slew / 0.6, see corners.py); every output carries the load.  Delays
run from the input's 50% to the output's 50%, transitions are the output's 20-80% time.
Measurement conventions per arc kind (logic.py; for einvp_1: enable pin TE, data A,
output Z; another three-state cell reads its enable pin for TE, its other inputs for A):

- combinational: the arc's input rises at T1 and falls one window later, the other
  inputs at the arc's side state.  Each edge gets a window long enough for the output
  to settle, so the supply energy and input charge integrated over it are complete.
- three_state_enable: before the edge, Z was driven to the opposite level (TE = 1
  with A set so), then TE fell (Z floats on its load), then A was set to its measuring
  value, then TE rises; delay = TE 50% -> Z 50%; transition = Z 20-80% (like
  combinational arcs), tables over input slew x load.  TE falls at T1 and rises with
  the vector's slew; A changes once TE's fall has settled, with the first slew of the
  table.  The energy of TE's disabling fall and TE's charge on both edges are
  integrated too.
- three_state_disable: Z is driven (TE = 1), then a voltage source holds Z at 10% of
  VDD off the rail it is driven to (0.1*VDD when driven low, 0.9*VDD when driven
  high) -- connected (RHOLD_ON in series, RHOLD_OFF otherwise) only for this vector;
  TE falls at T1; delay = TE 50% (falling) -> the current through that source falls
  to half its value just before the edge (at T1).  This is load independent (the
  table repeats the value along the load axis, as hd's does); transitions scalar 0.

Leakage comes from an operating point per input state.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from egret import kit
from egret.char import corners as cc
from egret.char.logic import COMB, DISABLE, ENABLE, edges, states
from egret.signoff.extract import ports

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
T1 = 0.1e-9          # s, first edge
SETTLE = 0.5e-9      # s, plus SETTLE_PER_F * load: ~10 output time constants
SETTLE_PER_F = 1.5e5  # s/F
STEP_PER_RAMP = 20   # time steps per input ramp, at most ...
STEPS_MIN = 200      # ... and per window at least 200, at most 2000: a slow output needs
STEPS_MAX = 2000     # no ramp-fine steps over its whole window (tables move <= 0.2%, 2x faster)
STEP_MIN = 0.2e-12   # s
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SIDE_RAMP = cc.SLEWS[0] * 1e-9 / cc.RAMP   # s: side inputs of an enable vector change
HOLD = 0.10          # of VDD off the driven rail: the disable vector's source
RHOLD_ON = 1e-3      # ohm: the hold source connected ...
RHOLD_OFF = 1e15     # ... and apart (1.8 fA at most, below every leakage)
MEASURES = {COMB: 8, ENABLE: 6, DISABLE: 2}   # echo lines per vector


@dataclass(frozen=True)
class Vector:
    arc: object
    slew: float      # ns
    load: float      # pF

    @property
    def ramp(self):
        return self.slew * 1e-9 / cc.RAMP

    @property
    def window(self):
        return self.ramp + SETTLE + SETTLE_PER_F * self.load * 1e-12

    @property
    def times(self):
        """(t1, tm, t2, stop) s: the edges of the related pin at t1 and t2; an enable
        vector sets the side inputs at tm (else tm = t1)."""
        if self.arc.kind == DISABLE:
            return T1, T1, T1 + self.ramp + SETTLE, T1 + self.ramp + SETTLE
        if self.arc.kind == ENABLE:
            tm = T1 + self.ramp + SETTLE
            t2 = tm + SIDE_RAMP + SETTLE
            return T1, tm, t2, t2 + self.window
        t2 = T1 + self.window
        return T1, T1, t2, t2 + self.window

    @property
    def step(self):
        w = self.window
        return max(min(self.ramp / STEP_PER_RAMP, w / STEPS_MIN), w / STEPS_MAX, STEP_MIN)


def node(pin):
    return RAILS.get(pin, "n_" + pin.lower())


def netlist(cell, spice, top, corner):
    """The bench circuit: the extracted cell bound to rails and sources by port name."""
    lines = [f"* {top} at {corner.name}",
             f".lib \"{kit.models()}\" {corner.model}",
             f".include \"{Path(spice).resolve()}\"",
             f".temp {corner.temp}",
             ".option reltol=1e-4",
             f".param vdd={corner.vdd} cl=1f"]
    for p in cell.inputs:
        x = p.lower()
        lines.append(f".param v0_{x}=0 v1_{x}=0 v2_{x}=0 ta_{x}={T1} tb_{x}={2 * T1}"
                     f" ra_{x}={T1 / 10}")
    lines.append("Vpwr vpwr 0 {vdd}")
    for p in cell.inputs:
        x = p.lower()
        lines.append(f"V{x} {node(p)} 0 PWL(0 {{v0_{x}}} {{ta_{x}}} {{v0_{x}}} "
                     f"{{ta_{x}+ra_{x}}} {{v1_{x}}} {{tb_{x}}} {{v1_{x}}} "
                     f"{{tb_{x}+ra_{x}}} {{v2_{x}}})")
    lines.append(f"X0 {' '.join(node(p) for p in ports(spice, top))} {top}")
    for o in cell.outputs:
        lines.append(f"C{o.lower()} {node(o)} 0 {{cl}}")
    for o in cell.three_state:
        x = o.lower()
        lines += [f".param vh_{x}=0 rh_{x}={RHOLD_OFF}", f"Rh_{x} {node(o)} h_{x} {{rh_{x}}}",
                  f"Vh_{x} h_{x} 0 {{vh_{x}}}"]
    return lines


def _source(p, levels, ta, tb, ra):
    x = p.lower()
    return [f"alterparam {k}_{x}={v:.6e}" for k, v in
            (("v0", levels[0]), ("v1", levels[1]), ("v2", levels[2]),
             ("ta", ta), ("tb", tb), ("ra", ra))]


def _held(state, vdd, ta, tb, ra):
    return [c for p, v in state.items() for c in _source(p, (v * vdd,) * 3, ta, tb, ra)]


def leak_cmds(cell, corner):
    cmds = []
    for k, st in enumerate(states(cell.inputs)):
        cmds += _held(st, corner.vdd, T1, 2 * T1, T1 / 10) + [
            "reset", "op", "let ip = i(vpwr)", f'echo "L {k} ip $&ip"', "destroy all"]
    return cmds


def _echo(k, names):
    return [f'echo "R {k} {m} $&m{m}"' for m in names]


def _integ(v, tag, t0, t1):
    pin = v.arc.pin.lower()
    return [f"meas tran me{tag} integ i(vpwr) from={t0:.6e} to={t1:.6e}",
            f"meas tran mq{tag} integ i(v{pin}) from={t0:.6e} to={t1:.6e}"]


def _edge_meas(v, vdd, tag, in_dir, out_dir, td=0.0):
    """Delay and transition of one edge; `td` (s) skips crossings before it."""
    n, o = node(v.arc.pin), node(v.arc.out)
    lo, mid, hi = (vdd * cc.SLEW_LO_PCT / 100, vdd * cc.DELAY_PCT / 100,
                   vdd * cc.SLEW_HI_PCT / 100)
    a, b = (lo, hi) if out_dir == "rise" else (hi, lo)
    w = f" td={td:.6e}" if td else ""
    return [f"meas tran md{tag} trig v({n}) val={mid}{w} {in_dir}=1 "
            f"targ v({o}) val={mid}{w} {out_dir}=1",
            f"meas tran mt{tag} trig v({o}) val={a}{w} {out_dir}=1 "
            f"targ v({o}) val={b}{w} {out_dir}=1"]


def _tran(v):
    return [f"alterparam cl={v.load * 1e-12:.6e}", "reset",
            f"tran {v.step:.4e} {v.times[3]:.6e}"]


def comb_cmds(k, v, vdd):
    arc = v.arc
    t1, _, t2, stop = v.times
    first, second = edges(arc)
    return (_source(arc.pin, (0.0, vdd, 0.0), t1, t2, v.ramp) +
            _held(dict(arc.side), vdd, t1, t2, v.ramp) + _tran(v) +
            _edge_meas(v, vdd, 1, "rise", first) + _integ(v, 1, t1, t2) +
            _edge_meas(v, vdd, 2, "fall", second) + _integ(v, 2, t2, stop) +
            _echo(k, [f"{m}{t}" for t in (1, 2) for m in "dteq"]))


def enabling(arc):
    """The level of a three-state arc's enable pin that drives the output: 1 when the
    pin's three_state_enable arc is positive_unate (its disable arc is the opposite)."""
    return int((arc.kind == ENABLE) == (arc.sense == "positive_unate"))


def enable_cmds(k, v, vdd):
    arc = v.arc
    t1, tm, t2, stop = v.times
    on = enabling(arc) * vdd
    start, side = dict(arc.start), dict(arc.side)
    cmds = _source(arc.pin, (on, vdd - on, on), t1, t2, v.ramp)
    for p in side:
        cmds += _source(p, (start[p] * vdd, side[p] * vdd, side[p] * vdd), tm, stop, SIDE_RAMP)
    return (cmds + _tran(v) + _integ(v, 1, t1, tm) +
            _edge_meas(v, vdd, 2, "rise" if on else "fall", arc.edge, td=t2) +
            _integ(v, 2, t2, stop) + _echo(k, ["e1", "q1", "d2", "t2", "e2", "q2"]))


def disable_cmds(k, v, vdd):
    arc = v.arc
    t1, _, _, stop = v.times
    on = enabling(arc) * vdd
    x, n = arc.out.lower(), node(arc.pin)
    level = HOLD if arc.edge == "rise" else 1 - HOLD      # rise: 0 -> Z
    return (_source(arc.pin, (on, vdd - on, vdd - on), t1, stop, v.ramp) +
            _held(dict(arc.side), vdd, t1, stop, v.ramp) +
            [f"alterparam vh_{x}={level * vdd:.6e}", f"alterparam rh_{x}={RHOLD_ON}"] +
            _tran(v) +
            [f"meas tran mh1 find i(vh_{x}) at={t1:.6e}", "let half = mh1 / 2",
             f"meas tran md1 trig v({n}) val={vdd * cc.DELAY_PCT / 100} td={t1:.6e} "
             f"{'fall' if on else 'rise'}=1 targ i(vh_{x}) val=$&half td={t1:.6e} cross=1",
             f"alterparam rh_{x}={RHOLD_OFF}"] + _echo(k, ["h1", "d1"]))


KINDS = {COMB: comb_cmds, ENABLE: enable_cmds, DISABLE: disable_cmds}


def vector_cmds(k, v, corner):
    return KINDS[v.arc.kind](k, v, corner.vdd) + ["destroy all"]


def control(cell, corner, vectors):
    cmds = leak_cmds(cell, corner)
    for k, v in enumerate(vectors):
        cmds += vector_cmds(k, v, corner)
    return [".control"] + cmds + ["quit", ".endc", ".end"]


RESULT = re.compile(r"^([LR]) (\d+) (\w+) (\S+)\s*$")


def parse(text):
    """{('R'|'L', index, name): float} from the bench's echo lines."""
    res = {}
    for line in text.splitlines():
        m = RESULT.match(line.strip())
        if m:
            try:
                res[(m[1], int(m[2]), m[3])] = float(m[4])
            except ValueError:
                raise RuntimeError(f"bench measure failed: {line.strip()}") from None
    return res


def simulate(cell, spice, top, corner, vectors, rundir):
    """Run the bench; return the parsed measures."""
    d = Path(rundir)
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    deck = d / f"{corner.name}.sp"
    deck.write_text("\n".join(netlist(cell, spice, top, corner) +
                              control(cell, corner, vectors)) + "\n")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=d, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    (d / f"{corner.name}.log").write_text(res.stdout + res.stderr)
    got = parse(res.stdout)
    want = sum(MEASURES[v.arc.kind] for v in vectors) + 2 ** len(cell.inputs)
    if res.returncode or len(got) != want:
        raise RuntimeError(f"ngspice bench {deck} gave {len(got)}/{want} measures, "
                           f"see {d / (corner.name + '.log')}")
    return got
