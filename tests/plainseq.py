"""Runs the plain SPICE decks of a flip-flop's form (tests/cases/bench/dff/ for a rising-edge
D flip-flop with pins CLK D Q: CLK -> Q, setup and hold, minimum pulse widths, clock energy
and pin capacitances, D's and Q's energies, leakage per state and the supply energy per
clock cycle) on one netlist, one ngspice process per deck and corner.  Written apart from egret/char
(it must not import it): the decks do their own searches in their .control blocks.

Measures come back in SI units (s, F, J, W), one list per measure with a figure per point
of that deck (see the decks' headers for what each is).
"""
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from egret import kit, spec
from egret.signoff import extract
from plainbench import JOBS, SPICEINIT, parse    # the logic cells' plain bench: same runner

BENCH = Path(__file__).resolve().parent / "cases" / "bench"
SUBCKT = "dff"                                            # the decks' name for the cell
PORTS = ("CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR")   # and its ports
# A folder of decks per form of flop: the Cell fields its decks assume.
FORMS = {"dff": {"clock": "CLK", "inputs": ("CLK", "D"), "outputs": ("Q",),
                 "next_state": "D", "function": {"Q": "IQ"}}}
# deck -> (its point vectors, its measures); the longest first, so that two processes
# finish together
DECK = {
    "setuphold": (("cs", "ds"), tuple(f"{r}{k}_{e}" for r in ("", "ref_")
                                      for k in ("setup", "hold") for e in ("rise", "fall"))),
    "mpw": (("cs",), ("mpw_high_rise", "mpw_high_fall", "mpw_low_rise", "mpw_low_fall")),
    "energy": (("cs",), tuple(f"clk_{e}_{k}_d{v}" for k in ("energy", "capacitance")
                              for v in (0, 1) for e in ("rise", "fall"))
               + tuple(f"d_{e}_capacitance_clk{v}" for v in (0, 1) for e in ("rise", "fall"))),
    "qpower": (("cs", "ld"), ("q_rise_clk", "q_fall_clk", "held_rise_d0", "held_rise_d1",
                              "held_rise2_d0", "held_rise2_d1", "q_w")),
    "clkq": (("cs", "ld"), ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
    "cycle": (("cs", "ld", "pd"), ("cycle_held_d0", "cycle_held_d1", "cycle_toggle_low",
                                   "cycle_toggle_high", "cycle_period")),
    "dpower": (("ds",), tuple(f"d_{e}_clk{c}_w{w}" for w in (1, 2) for c in (0, 1)
                              for e in ("rise", "fall")) + ("d_w1", "d_w2")),
    "leak": (("cl", "dl", "ql"), ("leakage",)),
}
# Liberty units (ns, pF) -> SI; a leakage state's levels are 0/1
SCALE = {"cs": 1e-9, "ds": 1e-9, "ld": 1e-12, "pd": 1e-9, "cl": 1, "dl": 1, "ql": 1}


@dataclass(frozen=True)
class Points:
    """Where each deck measures, in Liberty units: clkq and qpower (CLK slew ns, load pF),
    setuphold (CLK slew, D slew), mpw and energy (CLK slew), dpower (D slew), leak ((CLK,
    D, Q) levels, 0/1), cycle (slew of CLK and D, load, period ns); cload (pF) on Q while
    searching.  A deck without points is not run."""
    clkq: tuple
    setuphold: tuple
    mpw: tuple
    energy: tuple
    cload: float
    qpower: tuple = ()
    dpower: tuple = ()
    leak: tuple = ()
    cycle: tuple = ()


def decks(cell):
    """The folder of plain decks for `cell`'s form, holding every deck of DECK; a cell of
    no known form, or a folder short of a deck, is refused naming the cell."""
    for name, form in FORMS.items():
        if all(getattr(cell, k) == v for k, v in form.items()):
            d = BENCH / name
            lack = [k for k in DECK if not (d / f"{k}.sp").is_file()]
            if lack:
                raise LookupError(f"{cell.name}: plain decks {d} lack {lack}")
            return d
    raise LookupError(f"{cell.name}: no plain decks for its form (clock {cell.clock!r}, "
                      f"inputs {cell.inputs}, next_state {cell.next_state!r}) in {sorted(FORMS)}")


def wrapper(top, ports):
    """Subckt SUBCKT in the decks' port order around `top` (ports bound by name)."""
    return [f".subckt {SUBCKT} {' '.join(PORTS)}", f"X0 {' '.join(ports)} {top}",
            f".ends {SUBCKT}"]


def corner_inc(c, spice, top, cload):
    pushout = float(spec.load()["liberty"]["constraint_pushout"])
    lines = [f"* corner: model {c['model']}, {c['vdd']} V, {c['temp']} C",
             f".lib \"{kit.models()}\" {c['model']}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']} cload={cload * 1e-12:.6e}",
             f".csparam pushout={pushout}",
             f".include \"{Path(spice).resolve()}\""]
    return "\n".join(lines + wrapper(top, extract.ports(spice, top)) + [""])


def pts_text(deck, points):
    """The control lines that give a deck its points: np, and each vector with one spare
    entry (ngspice reads a one-entry vector as a scalar)."""
    names = DECK[deck][0]
    rows = [p if isinstance(p, tuple) else (p,) for p in points]
    out = [f"let np = {len(rows)}"] + [f"let {v} = vector({len(rows) + 1})" for v in names]
    for k, row in enumerate(rows):
        out += [f"let {v}[{k}] = {x * SCALE[v]:.6e}" for v, x in zip(names, row)]
    return "\n".join(out + [""])


def run_deck(deck, name, c, spice, top, points, rundir, src):
    """{measure: [SI value per point]} of one deck (in folder `src`) at one corner."""
    pts = getattr(points, deck)
    d = Path(rundir) / name / deck
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(src / f"{deck}.sp", d / f"{deck}.sp")
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "corner.inc").write_text(corner_inc(c, spice, top, points.cload))
    (d / f"{deck}.pts").write_text(pts_text(deck, pts))
    res = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=d, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    (d / "deck.log").write_text(res.stdout + res.stderr)
    got = parse(res.stdout)
    bad = sorted(k for k in got if "_bad_" in k)
    want = [f"{m}_{k}" for m in DECK[deck][1] for k in range(len(pts))]
    missing = [k for k in want if k not in got]
    if res.returncode or missing or bad:
        raise RuntimeError(f"plain seq bench {deck} {name}: missing {missing}, deck says "
                           f"{bad}, see {d / 'deck.log'}")
    return {m: [got[f"{m}_{k}"] for k in range(len(pts))] for m in DECK[deck][1]}


def run(cell, spice, points, rundir, corners=None, only=None):
    """{corner: {measure: [SI value per point]}} of every deck with points, those of
    `cell`'s form, on its subckt in netlist `spice`, at every spec.yaml corner (or
    `corners`; `only` {deck: [corner names]} keeps a deck to some of them)."""
    src, top = decks(cell), cell.name
    missing = set(PORTS) - set(extract.ports(spice, top))
    if missing:
        raise ValueError(f"{top} lacks ports {sorted(missing)}")
    corners = corners or spec.corners()
    only = only or {}
    todo = [k for k in DECK if getattr(points, k)]
    with ThreadPoolExecutor(JOBS) as ex:
        jobs = {(n, k): ex.submit(run_deck, k, n, c, spice, top, points, rundir, src)
                for k in todo for n, c in corners.items() if n in only.get(k, corners)}
        out = {n: {} for n in corners}
        for (n, _), j in jobs.items():
            out[n].update(j.result())
        return out
