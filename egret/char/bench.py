"""ngspice benches: one process per cell and corner loads the models once and
runs every vector from its .control block (alterparam, reset, tran, meas).

A vector drives one arc's input with a rising then a falling ramp (20-80 slew
`sl`, see corners.py) into load `cl`; each edge gets a window long enough for
the output to settle, so the supply energy and input charge integrated over it
are complete.  Leakage comes from an operating point per input state.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from egret import kit
from egret.char import corners as cc
from egret.char.logic import edges, states
from egret.signoff.extract import ports

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
T1 = 0.1e-9          # s, first edge
SETTLE = 0.5e-9      # s, plus SETTLE_PER_F * load: ~10 output time constants
SETTLE_PER_F = 1.5e5  # s/F
STEP_PER_RAMP = 20   # time steps per input ramp, at most
STEP_MIN = 0.2e-12   # s
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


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


def node(pin):
    return RAILS.get(pin, "n_" + pin.lower())


def netlist(cell, spice, top, corner):
    """The bench circuit: the extracted cell bound to rails and sources by port name."""
    lines = [f"* {top} at {corner.name}",
             f".lib \"{kit.models()}\" {corner.model}",
             f".include \"{Path(spice).resolve()}\"",
             f".temp {corner.temp}",
             ".option reltol=1e-4",
             f".param vdd={corner.vdd} sl=10p cl=1f tw=1n t1={T1}",
             f".param r={{sl/{cc.RAMP}}} t2={{t1+tw}}"]
    for p in cell.inputs:
        lines.append(f".param lo_{p.lower()}=0 hi_{p.lower()}=0")
    lines.append("Vpwr vpwr 0 {vdd}")
    for p in cell.inputs:
        lo, hi = f"{{lo_{p.lower()}}}", f"{{hi_{p.lower()}}}"
        lines.append(f"V{p.lower()} {node(p)} 0 PWL(0 {lo} {{t1}} {lo} {{t1+r}} {hi}"
                     f" {{t2}} {hi} {{t2+r}} {lo})")
    lines.append(f"X0 {' '.join(node(p) for p in ports(spice, top))} {top}")
    for o in cell.outputs:
        lines.append(f"C{o.lower()} {node(o)} 0 {{cl}}")
    return lines


def _set(state, vdd, toggle=None):
    """alterparam lines: each input held at its state; `toggle` goes lo->hi->lo."""
    out = []
    for p, v in state.items():
        lo = 0.0 if p == toggle else v * vdd
        hi = vdd if p == toggle else v * vdd
        out += [f"alterparam lo_{p.lower()}={lo}", f"alterparam hi_{p.lower()}={hi}"]
    return out


def leak_cmds(cell, corner):
    cmds = []
    for k, st in enumerate(states(cell.inputs)):
        cmds += _set(st, corner.vdd) + ["reset", "op", "let ip = i(vpwr)",
                                        f'echo "L {k} ip $&ip"', "destroy all"]
    return cmds


def _edge_meas(v, out, in_dir, out_dir, k, vdd, tag, t0, t1):
    n, o = node(v.arc.pin), node(out)
    lo, mid, hi = (vdd * cc.SLEW_LO_PCT / 100, vdd * cc.DELAY_PCT / 100,
                   vdd * cc.SLEW_HI_PCT / 100)
    a, b = (lo, hi) if out_dir == "rise" else (hi, lo)
    return [f"meas tran md{tag} trig v({n}) val={mid} {in_dir}=1 targ v({o}) val={mid} {out_dir}=1",
            f"meas tran mt{tag} trig v({o}) val={a} {out_dir}=1 targ v({o}) val={b} {out_dir}=1",
            f"meas tran me{tag} integ i(vpwr) from={t0:.6e} to={t1:.6e}",
            f"meas tran mq{tag} integ i(v{v.arc.pin.lower()}) from={t0:.6e} to={t1:.6e}"] + [
            f'echo "R {k} {m}{tag} $&m{m}{tag}"' for m in "dteq"]


def vector_cmds(k, v, corner):
    vdd, arc = corner.vdd, v.arc
    side = dict(arc.side)
    st = {p: side.get(p, 0) for p in [arc.pin, *side]}
    tw = v.window
    t2 = T1 + tw
    stop = t2 + tw
    step = max(min(v.ramp / STEP_PER_RAMP, tw / 200), STEP_MIN)
    first, second = edges(arc)
    return (_set(st, vdd, toggle=arc.pin) +
            [f"alterparam sl={v.slew * 1e-9:.6e}", f"alterparam cl={v.load * 1e-12:.6e}",
             f"alterparam tw={tw:.6e}", "reset", f"tran {step:.4e} {stop:.6e}"] +
            _edge_meas(v, arc.out, "rise", first, k, vdd, 1, T1, t2) +
            _edge_meas(v, arc.out, "fall", second, k, vdd, 2, t2, stop) +
            ["destroy all"])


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
    want = len(vectors) * 8 + 2 ** len(cell.inputs)
    if res.returncode or len(got) != want:
        raise RuntimeError(f"ngspice bench {deck} gave {len(got)}/{want} measures, "
                           f"see {d / (corner.name + '.log')}")
    return got

