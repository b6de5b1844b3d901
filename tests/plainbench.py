"""Runs the plain SPICE decks of tests/cases/bench on an extracted cell, one ngspice
process per corner.  Written apart from egret/char (it must not import it), so the
committed Liberty is compared with a simulation that shares none of its code.
"""
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egret import kit, spec
from egret.signoff import extract

DECKS = Path(__file__).resolve().parent / "cases" / "bench"
TOP = "egret_sc__inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]   # the order the decks bind
PIN = "A"          # the input every deck drives
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
JOBS = 2           # ngspice processes at a time
MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
# The measures the decks print (SI units), by the Liberty entry they stand for.
WANT = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
        "fall_power", "rise_capacitance", "fall_capacitance", "leakage_a0", "leakage_a1",
        "cf_y0", "cf_y1", "cr_y1", "cr_y2")


def corner_inc(c, spice, slew, load):
    """The include every deck reads: corner `c` (spec.yaml) at (slew ns, load pF)."""
    return "\n".join([
        f"* corner: model {c['model']}, {c['vdd']} V, {c['temp']} C",
        f".lib \"{kit.models()}\" {c['model']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} slew={slew * 1e-9:.6e} load={load * 1e-12:.6e}",
        f".include \"{Path(spice).resolve()}\"", ""])


def parse(text):
    out = {}
    for line in text.splitlines():
        m = MEAS.match(line.strip())
        if m:
            out[m[1].lower()] = float(m[2])
    return out


def run_corner(name, c, spice, slew, load, rundir):
    d = Path(rundir) / name
    d.mkdir(parents=True, exist_ok=True)
    for f in DECKS.glob("*.sp"):
        shutil.copy(f, d / f.name)
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "corner.inc").write_text(corner_inc(c, spice, slew, load))
    res = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    (d / "bench.log").write_text(res.stdout + res.stderr)
    got = parse(res.stdout)
    missing = [k for k in WANT if k not in got]
    if res.returncode or missing:
        raise RuntimeError(f"plain bench {name}: missing {missing}, see {d / 'bench.log'}")
    return got


def run(spice, slew, load, rundir, corners=None):
    """{corner: {measure: SI value}} of every spec.yaml corner at (slew ns, load pF)."""
    got = extract.ports(spice, TOP)
    if got != PORTS:
        raise ValueError(f"{TOP} ports {got}, the decks bind {PORTS}")
    corners = corners or spec.corners()
    with ThreadPoolExecutor(JOBS) as ex:
        jobs = {n: ex.submit(run_corner, n, c, spice, slew, load, rundir)
                for n, c in corners.items()}
        return {n: j.result() for n, j in jobs.items()}


def sense(m):
    """Timing sense the decks saw: which way Y moves when A rises (and back)."""
    down = m["cf_y1"] < m["cf_y0"] and m["cr_y2"] > m["cr_y1"]
    up = m["cf_y1"] > m["cf_y0"] and m["cr_y2"] < m["cr_y1"]
    return "negative_unate" if down else "positive_unate" if up else "non_unate"
