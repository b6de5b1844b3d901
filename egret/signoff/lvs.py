"""LVS: Magic extraction of a GDS top cell against a hand-written CDL, compared by netgen."""
import subprocess
from dataclasses import dataclass
from pathlib import Path

from egret import kit
from egret.signoff.magic_drc import has_top, magic

EXTRACT = """\
gds read {gds}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice -o {top}.spice
quit -noprompt
"""
MATCH = "Final result: Circuits match uniquely."
PROPERTY = "Property errors were found"
# readnet names the format: netgen does not know the .cdl suffix
NETGEN = """\
set a [readnet spice {spice}]
set b [readnet spice {cdl}]
lvs "$a {top}" "$b {ref}" {setup} {rpt}
quit
"""


@dataclass
class Result:
    match: bool
    spice: Path
    report: Path

    def text(self):
        return self.report.read_text()


def extract(gds, top, workdir):
    has_top(gds, top)
    workdir = Path(workdir).resolve()
    spice = workdir / f"{top}.spice"
    spice.unlink(missing_ok=True)
    out = magic(EXTRACT.format(gds=Path(gds).resolve(), top=top), workdir, f"ext_{top}")
    if not spice.exists():
        raise RuntimeError(f"magic wrote no netlist for {top}:\n{out[-2000:]}")
    return spice


def compare(spice, top, cdl, ref, workdir):
    """netgen exits 0 on a mismatch too: the verdict is read from its report."""
    workdir = Path(workdir).resolve()
    rpt = workdir / f"{top}.lvs.txt"
    rpt.unlink(missing_ok=True)
    tcl = workdir / f"{top}.netgen.tcl"
    tcl.write_text(NETGEN.format(spice=spice, cdl=Path(cdl).resolve(), top=top, ref=ref,
                                 setup=kit.netgen_setup(), rpt=rpt))
    cmd = ["netgen", "-batch", "source", str(tcl)]
    p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (workdir / f"{top}.netgen.log").write_text(p.stdout + p.stderr)
    if not rpt.exists():
        raise RuntimeError(f"netgen wrote no report for {top}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    lines = rpt.read_text().splitlines()
    return MATCH in (x.strip() for x in lines) and not any(PROPERTY in x for x in lines), rpt


def lvs(gds, top, cdl, workdir, ref=None):
    spice = extract(gds, top, workdir)
    match, rpt = compare(spice, top, cdl, ref or top, workdir)
    return Result(match, spice, rpt)


def reference(out, top, pins, instances, cdls):
    """A reference netlist: the cells' CDLs and a top cell of `instances` (nets, cell) pairs."""
    body = [Path(c).read_text() for c in cdls]
    body.append(f".SUBCKT {top} {' '.join(pins)}")
    body += [f"X{i} {' '.join(nets)} {cell}" for i, (nets, cell) in enumerate(instances)]
    body.append(".ENDS\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(body))
    return out
