"""The routed test block: block/egret_block.v through Yosys and OpenROAD onto the egret row,
one SPEF per corner (OpenRCX, block/rc.tcl), OpenSTA at every corner on the routed netlist,
merged with the real cell GDS, then Magic and KLayout DRC and netgen LVS.

Each step is a function of the previous one's files, all in one work folder; `run` does
them in order and returns what each step measured.
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from egret import cells as lib
from egret import kit, spec
from egret.char.corners import VIEW_CORNER
from egret.signoff import klayout_drc, lvs, magic_drc
from egret.tech import row

TOP = "egret_block"
SRC = lib.ROOT / "block"
SDC = SRC / f"{TOP}.sdc"
BUILD = lib.ROOT / "build"
LIB_DIR = BUILD / "lib"
GDS = BUILD / "gds"
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

# tapcell puts a tap every 2 x distance along a row (a checkerboard: alternate rows
# shifted by distance) and floors distance to whole sites.  Latch-up holds while taps in
# one row sit at most TAP_PITCH_SITES (65) apart, so distance is half of that, floored:
# 32 sites = 14.72 um, a row pitch of 64 sites = 29.44 um (measured clean in one row;
# KNOWHOW: -distance 16, a 31.28 um pitch, fails).
TAP_DIST_SITES = row.TAP_PITCH_SITES // 2
TAP_DIST = row.sites(TAP_DIST_SITES)
FILLS = [c.name for c in lib.CELLS if c.kind == "CORE SPACER"]
IGNORED = [lib.TAP.name] + FILLS          # no devices: LVS ignores them by class


@dataclass
class Timing:
    setup: float                    # worst slack, ns
    hold: float
    wire: dict                      # net -> wire capacitance read from the SPEF, F
    report: str                     # OpenSTA's output


@dataclass
class Result:
    work: Path
    cells: int = 0                  # library cells after synthesis
    drvs: int = -1                  # detailed-route violations
    timing: dict = None             # corner -> Timing
    gds: Path = None
    magic: object = None
    klayout: object = None
    lvs: bool = False


def tool(cmd, work, name, env=None):
    """Run one tool in the work folder; its output goes to <name>.log; fail loudly."""
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env={**os.environ, **(env or {})})
    log, out = Path(work) / f"{name}.log", p.stdout + p.stderr
    log.write_text(out)
    if p.returncode:
        raise RuntimeError(f"{name} failed ({p.returncode}), see {log}:\n{out[-2000:]}")
    return out


def synth(work, liberty):
    net = work / f"{TOP}.v"
    env = {"EGRET_LIB": str(liberty), "EGRET_OUT": str(net), "EGRET_SRC": str(SRC)}
    tool(["yosys", "-q", "-c", str(SRC / "synth.tcl"), "-l", str(work / "synth.yosys")],
         work, "synth", env)
    return net, len(re.findall(r"^\s*egret_sc__\w+ \S+ \(", net.read_text(), re.M))


def rules_read(log):
    """{corner: OpenRCX rules file it was extracted with}, from the OpenROAD log: the last
    model file OpenRCX read before rc.tcl wrote the corner's SPEF."""
    out, last = {}, None
    for line in log.splitlines():
        m = re.search(r"Reading extraction model file (\S+)", line)
        last = Path(m.group(1)) if m else last
        m = re.match(r"egret: spef (\S+) ", line)
        if m:
            out[m.group(1)] = last
    return out


def lib_file(lib_dir, corner):
    """The corner's merged Liberty, as egret.char.build writes it."""
    return Path(lib_dir) / f"{lib.PREFIX}{corner}.lib"


def spef_file(work, corner):
    """Where rc.tcl writes the corner's parasitics."""
    return Path(work) / f"{corner}.spef"


def sta(work, liberty, net, spef, sdc=SDC, name="sta"):
    """OpenSTA on the routed netlist with one corner's Liberty and SPEF."""
    env = {"EGRET_LIB": str(liberty), "EGRET_NET": str(net), "EGRET_SPEF": str(spef),
           "EGRET_SDC": str(sdc)}
    out = tool(["sta", "-no_init", "-exit", str(SRC / "sta.tcl")], work, name, env)
    slack = dict(re.findall(r"^egret: (setup|hold) slack (\S+)$", out, re.M))
    if set(slack) != {"setup", "hold"}:
        raise RuntimeError(f"sta reported no slack, see {work}/{name}.log")
    wire = {n: float(c) for n, c in re.findall(r"^egret: wire (\S+) (\S+)$", out, re.M)}
    return Timing(float(slack["setup"]), float(slack["hold"]), wire, out)


def corners(work, lib_dir, net, sdc=SDC):
    """{corner: Timing} for every corner of the spec."""
    return {c: sta(work, lib_file(lib_dir, c), net, spef_file(work, c), sdc, f"sta_{c}")
            for c in spec.corners()}


def violations(timing):
    """Checks of spec.yaml `slack` that fail: ['setup -0.0100 at ss_100C_1v60', ...]."""
    out = []
    for kind, names in spec.load()["slack"].items():
        out += [f"{kind} {getattr(timing[c], kind):.4f} at {c}" for c in names
                if getattr(timing[c], kind) < 0]
    return out


def unwired(t):
    """Signal nets without wire capacitance: a SPEF missing, empty or partly read."""
    signal = {n: c for n, c in t.wire.items() if n not in lib.POWER}
    return [n for n, c in signal.items() if not c > 0] if signal else ["(no nets)"]


def place_route(work, liberty, lef, net):
    env = {"EGRET_TLEF": str(kit.hd("techlef/sky130_fd_sc_hd__nom.tlef")),
           "EGRET_LEF": str(lef), "EGRET_LIB": str(liberty), "EGRET_NET": str(net),
           "EGRET_OUT": str(work), "EGRET_TAP": lib.TAP.name,
           "EGRET_TAP_DIST": f"{TAP_DIST:.3f}", "EGRET_FILLS": " ".join(FILLS),
           "EGRET_SDC": str(SDC), "EGRET_KIT": str(kit.root())}
    for c in spec.corners():                # never time a stale SPEF
        spef_file(work, c).unlink(missing_ok=True)
    out = tool(["openroad", "-no_init", "-exit", str(SRC / "flow.tcl")], work, "openroad", env)
    m = re.search(r"^egret: route violations (\d+)", out, re.M)
    if not m:
        raise RuntimeError(f"openroad reported no route result, see {work}/openroad.log")
    return int(m.group(1))


def merge(work, lef, gds_dir):
    """DEF + cell GDS -> one GDS, with the flow's own KLayout scripts."""
    lyt = work / "egret.lyt"
    tool([sys.executable, str(FLOW / "util/generate_klayout_tech.py"),
          "--template", str(FLOW / "platforms/sky130hd/sky130hd.lyt"), "--output", str(lyt),
          "--lef-files", str(kit.hd("techlef/sky130_fd_sc_hd__nom.tlef")), str(lef),
          "--reference-dir", str(work)], work, "lyt")
    out = work / f"{TOP}.gds"
    cells = " ".join(str(Path(gds_dir) / f"{c.name}.gds") for c in lib.CELLS)
    args = {"tech_file": lyt, "layer_map": "", "in_def": work / f"{TOP}.def",
            "design_name": TOP, "in_files": cells, "seal_file": "", "out_file": out}
    cmd = ["klayout", "-zz"]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    tool(cmd + ["-r", str(FLOW / "util/def2stream.py")], work, "def2stream")
    return out


NETGEN = """\
set a [readnet spice {spice}]
set b [readnet verilog {verilog}]
{cdls}
lvs "$a {top}" "$b {top}" {setup} {rpt}
quit
"""
SETUP = """\
source {kit}
foreach c {{{ignored}}} {{
    ignore class "-circuit1 $c"
    ignore class "-circuit2 $c"
}}
"""


def compare(work, spice, verilog):
    """Extracted block vs the power-aware netlist, the cells' CDL giving their contents."""
    setup = work / "lvs_setup.tcl"
    setup.write_text(SETUP.format(kit=kit.netgen_setup(), ignored=" ".join(IGNORED)))
    cdls = "\n".join(f"readnet spice {c.path('.cdl')} $b" for c in lib.CELLS)
    rpt = work / f"{TOP}.lvs.txt"
    rpt.unlink(missing_ok=True)
    tcl = work / "lvs.tcl"
    tcl.write_text(NETGEN.format(spice=spice, verilog=verilog, cdls=cdls, top=TOP,
                                 setup=setup, rpt=rpt))
    tool(["netgen", "-batch", "source", str(tcl)], work, "netgen")
    lines = [x.strip() for x in rpt.read_text().splitlines()]
    return lvs.MATCH in lines and not any(lvs.PROPERTY in x for x in lines)


def run(work=BUILD / "block", lib_dir=LIB_DIR, gds_dir=GDS):
    """Synthesis and place and route at the typical corner, STA at every corner."""
    kit.root()
    work, lib_dir, gds_dir = (Path(p).resolve() for p in (work, lib_dir, gds_dir))
    work.mkdir(parents=True, exist_ok=True)
    r = Result(work)
    typical, lef = lib_file(lib_dir, VIEW_CORNER), lib_dir / "egret_sc.lef"
    net, r.cells = synth(work, typical)
    r.drvs = place_route(work, typical, lef, net)
    r.timing = corners(work, lib_dir, work / f"{TOP}.route.v")
    r.gds = merge(work, lef, gds_dir)
    r.magic = magic_drc.drc(r.gds, TOP, work / "magic")
    r.klayout = klayout_drc.drc(r.gds, TOP, work / "klayout")
    spice = lvs.extract(r.gds, TOP, work / "lvs")
    r.lvs = compare(work / "lvs", spice, work / f"{TOP}.pwr.v")
    return r


if __name__ == "__main__":
    res = run(*sys.argv[1:2])
    print(res.cells, res.drvs, res.magic.count, res.klayout.count, res.lvs)
    for c, t in res.timing.items():
        print(f"{c}: setup {t.setup:.4f} hold {t.hold:.4f}")
