"""Does the extracted netlist do what the cell's function says?  A transient per
corner: every input toggled up and down from both starting states (other inputs
at the arc's sensitizing values), the outputs sampled once settled before each
edge and at the end, each within 10% of the rail the function asks for."""
import subprocess
from pathlib import Path

from egret import kit
from egret.char.bench import RAILS, RESULT, SPICEINIT
from egret.char.check import within
from egret.char.logic import arcs, evaluate
from egret.signoff.extract import ports

SWING = 0.10        # of VDD, from the rail (exactly 10% off passes)
LOAD = 5e-15        # F on every output
EDGE = 50e-12       # s, input ramp
T = (1e-9, 3e-9, 5e-9)     # edges at T[0], T[1]; end at T[2]
SETTLED = 0.1e-9    # sample this long before each edge / the end


def cases(cell):
    """[(toggled pin, start level, {pin: level})] for each arc and both starts."""
    out = []
    for a in arcs(cell):
        for start in (0, 1):
            out.append((a.pin, start, {**dict(a.side), a.pin: start}))
    return out


def deck(cell, spice, corner):
    lines = [f"* {cell.name} follows its function at {corner.name}",
             f".lib \"{kit.models()}\" {corner.model}", f".include \"{Path(spice).resolve()}\"",
             f".temp {corner.temp}", f"Vpwr vpwr 0 {corner.vdd}"]
    order = ports(spice, cell.name)
    for k, (pin, start, st) in enumerate(cases(cell)):
        node = {p: f"{p.lower()}{k}" for p in (*cell.inputs, *cell.outputs)}
        for p in cell.inputs:
            v0 = st[p] * corner.vdd
            v1 = (1 - st[p]) * corner.vdd if p == pin else v0
            lines.append(f"V{p.lower()}{k} {node[p]} 0 PWL(0 {v0} {T[0]} {v0} {T[0] + EDGE} {v1}"
                         f" {T[1]} {v1} {T[1] + EDGE} {v0})")
        lines.append(f"X{k} {' '.join(RAILS.get(p) or node[p] for p in order)} {cell.name}")
        lines += [f"C{o.lower()}{k} {node[o]} 0 {LOAD}" for o in cell.outputs]
    ctl = [".control", f"tran 1p {T[2]}"]
    for k, _ in enumerate(cases(cell)):
        for o in cell.outputs:
            for s, t in enumerate(T):
                ctl += [f"meas tran m{k}_{s} find v({o.lower()}{k}) at={t - SETTLED:.4e}",
                        f'echo "R {k} {o}_{s} $&m{k}_{s}"']
    return lines + ctl + ["quit", ".endc", ".end"]


def expected(st, pin, s):
    """Input levels in phase s (0 start, 1 after the first edge, 2 after the second)."""
    return {**st, pin: st[pin] ^ (s == 1)}


def simulate(cell, spice, corner, run):
    """{(case index, '<out>_<phase>'): V} sampled from one transient."""
    d = Path(run)
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    sp = d / f"follow_{corner.name}.sp"
    sp.write_text("\n".join(deck(cell, spice, corner)) + "\n")
    res = subprocess.run(["ngspice", "-b", sp.name], cwd=d, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (d / f"follow_{corner.name}.log").write_text(res.stdout + res.stderr)
    got = {}
    for line in res.stdout.splitlines():
        m = RESULT.match(line.strip())
        if m:
            got[(int(m[2]), m[3])] = float(m[4])
    return got


def misses(cell, corner, got):
    """[(case, output, phase, level V, wanted)] samples off the function's rail."""
    bad = []
    for k, (pin, start, st) in enumerate(cases(cell)):
        for o in cell.outputs:
            for s in range(len(T)):
                want = evaluate(cell.function[o], expected(st, pin, s))
                v = got.get((k, f"{o}_{s}"))
                ok = v is not None and within(abs(v - want * corner.vdd), SWING * corner.vdd)
                if not ok:
                    bad.append(((pin, start), o, s, v, want))
    return bad


def follow(cell, spice, corner, run):
    """[] when the netlist follows the cell's function at `corner`, else the misses."""
    return misses(cell, corner, simulate(cell, spice, corner, run))
