"""The clock-load script (egret.clockload) on every flip-flop (egret.cells.SEQUENTIAL, each
case per cell): the hand CDL and the R+C extracted netlist (whose nets Magic splits into
pieces joined by resistors) give the same counts, and the counts are the cell's
`clock_load`, taken by hand from its CDL: (gates on CLK, gates on buffered copies of CLK,
transistors of that buffer).  `python -m egret.clockload` prints every flop's rows, the
CDL's and the extraction's, in one table.

Planted, each must fail the equality: for every flop, a copy of its CDL with one more
device on CLK (a pass nfet D-Q: one more gate on CLK, nothing else moved) and its
extracted netlist with the resistors dropped (CLK's pieces unmerged); for the TGFF, a copy
of its CDL with the master keeper's clock gate (XMN5, on the buffered copy CLKD) rewired to
D.  Beside them: the kit's dfxtp_1 gives what its netlist gives by hand, and a flop with
four gates on CLK and no buffer (the ACFF's form) gives 4, 0, 0; with a clock inverter
added it does not."""
import re
import subprocess
import sys

import pytest

from muxfaults import swapped

from egret import clockload as cl, kit
from egret.cells import ROOT, SEQUENTIAL, TGFF
from egret.layout import build
from egret.signoff import extract

EACH = pytest.mark.parametrize("cell", SEQUENTIAL, ids=lambda c: c.name)
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
# dfxtp_1 by hand: CLK X18 X19; a_27_47 X2 X3 X12 X16 X17 X20, a_193_47 X0 X4 X13 X15;
# the buffer X18 X19 X16 X20
DFXTP_HAND = cl.Load(clock=2, copies=10, buffer=4)
# Four devices gated straight by CLK, none of them an inverter: no buffer.
ACFF_LIKE = """\
.SUBCKT acff_like CLK D Q VGND VNB VPB VPWR
XA M CLK D VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XB M CLK k VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XC Q CLK M VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XD Q CLK j VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
{extra}.ENDS
"""
CLK_INVERTER = ("XE CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15\n"
                "XF CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15\n")
# One more device on CLK in any flop: a pass nfet between its D and Q pins.
MORE_CLK = "XPLANT D CLK Q VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"


def hand(cell):
    return cl.Load(*cell.clock_load)


@pytest.fixture(scope="module")
def spices(work):
    """{cell name: its R+C extracted netlist (the characterizer's recipe)} of every flop."""
    out = {}
    for c in SEQUENTIAL:
        gds = build(work / "gds", [c]) / f"{c.name}.gds"
        out[c.name] = extract.extract(gds, c.name, work / c.name / "ext", c)
    return out


def counted(cell, path):
    return cl.count(path)[cell.name]


@EACH
def test_hand_cdl(cell):
    assert counted(cell, cell.path(".cdl")) == hand(cell)


@EACH
def test_extracted_is_split(spices, cell):
    """The extraction does split CLK into pieces: the merge is exercised."""
    assert re.search(r"^R\S* .*\bCLK\.\w+", spices[cell.name].read_text(), re.M)


@EACH
def test_extracted_equals_hand(spices, cell):
    assert counted(cell, spices[cell.name]) == counted(cell, cell.path(".cdl")) == hand(cell)


def more_clk(cell, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    text = cell.path(".cdl").read_text()
    assert text.count(".ENDS") == 1
    out.write_text(text.replace(".ENDS", MORE_CLK + ".ENDS"))
    return out


def no_r(spice, out):
    lines = spice.read_text().splitlines()
    out.write_text("\n".join(x for x in lines if not x.startswith("R")) + "\n")
    return out


@EACH
@pytest.mark.parametrize("kind", ["more_clk", "no_r"])
def test_planted_breaks_equality(spices, work, cell, kind):
    d = work / cell.name / "planted"
    d.mkdir(parents=True, exist_ok=True)
    spice = spices[cell.name]
    if kind == "more_clk":
        path = more_clk(cell, d / "more_clk.cdl")
    else:
        path = no_r(spice, d / "no_r.spice")
    got = counted(cell, path)
    print(f"{cell.name} {kind}: {got}")
    assert got != counted(cell, spice) and got != hand(cell)
    if kind == "more_clk":
        n = hand(cell)
        assert got == cl.Load(n.clock + 1, n.copies, n.buffer)


def test_tgff_keeper_rewired(spices, work):
    """Planted on the TGFF: its master keeper's clock gate XMN5 (CLKD) rewired to D."""
    d = work / "planted_tgff"
    bad = swapped(TGFF.path(".cdl"), d / "rewired.cdl", "CLKD", "D", dev="XMN5")
    got = counted(TGFF, bad)
    print(f"rewired: {got}")
    assert got == cl.Load(2, 9, 4) != hand(TGFF)
    assert got != counted(TGFF, spices[TGFF.name])


def test_kit_dfxtp():
    assert cl.count(kit.hd("spice/sky130_fd_sc_hd.spice"))[DFXTP] == DFXTP_HAND


@pytest.mark.parametrize("extra,want", [("", cl.Load(4, 0, 0)), (CLK_INVERTER, cl.Load(6, 0, 2))],
                         ids=["acff_like", "with_inverter"])
def test_no_buffer(work, extra, want):
    p = work / f"acff_like{bool(extra)}.cdl"
    p.write_text(ACFF_LIKE.format(extra=extra))
    assert cl.count(p) == {"acff_like": want}


def test_script(spices):
    """`python -m egret.clockload` prints one row per flop and file: every flop's CDL and
    extraction in one table, each its clock_load."""
    files = [p for c in SEQUENTIAL for p in (c.path(".cdl"), spices[c.name])]
    out = subprocess.run([sys.executable, "-m", "egret.clockload", *map(str, files)],
                         capture_output=True, text=True, cwd=ROOT, check=True).stdout
    print(out)
    rows = [x.split() for x in out.splitlines()[1:]]
    assert rows == [[c.name, *map(str, c.clock_load), p.name]
                    for c in SEQUENTIAL for p in (c.path(".cdl"), spices[c.name])]
