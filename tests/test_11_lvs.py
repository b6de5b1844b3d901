"""LVS: Magic extraction against the hand-written CDL through netgen, for every logic cell.
The tap has no devices, so netgen cannot compare it alone: its ports are compared, and it is
proven in a row (tap | inv_1 | tap) where it alone joins inv_1's VPB to VPWR and VNB to VGND.

Planted, each beside the case just inside that must still match:
- mux2_1's A0 and S pin labels exchanged in the layout (faults.swap_labels); exchanged back,
  it matches.  A0 and S exchanged in the device cards of a copy of its CDL; a device's source
  and drain exchanged (netgen permutes them) matches.
- mux2_1's pm met1 cut open between its first two mcons (faults.cut, the gap from mux2.py's
  constants); the same cut one grid step short of the wire's bottom edge (5 nm of met1
  left) matches.
- every logic cell: each licon that is the only contact between its li1 and its gate or
  diffusion terminal (a pad, an n strap), removed one at a time, fails; one of a p strap's
  pair removed matches.  Also cut_contact's default (a gate's pad) on each.
- Just past netgen's width tolerance (the kit's setup gives each of our device models w 1%):
  a copy of a cell's hand CDL with one device's W times 1.02 or 0.98 is a property error;
  times 1.005 or 0.995 it still matches.  Every device of every logic cell."""
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from muxfaults import SWAP, pm_gap, rewrite, swapped

from egret import kit
from egret.cells import BY_NAME, CELLS, TAP
from egret.signoff import compose, extract, faults, lvs
from egret.tech import layers as L
from egret.tech import rules as r

ACTIVE = [c for c in CELLS if c.active]
INV, MUX2 = BY_NAME[compose.INV], BY_NAME[compose.MUX2]
TOP = f"sandwich_{INV.name}"
W = re.compile(r"(\bW=)([0-9.eE+-]+)", re.I)
TOL = 0.01                   # netgen's w tolerance for our models in the kit's setup
SCALES = {1.02: False, 0.98: False, 1.005: True, 0.995: True}    # W factor -> must match
JOBS = min(4, os.cpu_count() or 1)     # Magic + netgen runs at a time, each its own folder


def cards(cdl):
    return [x.split() for x in cdl.read_text().replace("\n+", " ").splitlines()]


def devices(cdl):
    """Device cards of the hand CDL: name -> model, read at test time (widths change)."""
    return {c[0]: c[5] for c in cards(cdl)
            if c and c[0][:1].upper() == "X" and W.search(" ".join(c))}


def scaled(cdl, out, dev, k):
    """A copy of `cdl` with device `dev`'s W times k."""
    def fix(w):
        return W.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g}", " ".join(w)).split() \
            if w[0] == dev else w
    return rewrite(cdl, out, fix)


def w_tolerance(model):
    """netgen's w tolerance for `model` in the kit's setup: the foreach after its device list."""
    for block in kit.netgen_setup().read_text().split("set devices {}")[1:]:
        if re.search(rf"lappend devices {model}\s", block):
            return float(re.search(r"tolerance[^\n]*\{w ([0-9.]+)\}", block).group(1))
    raise KeyError(f"{model} not in the kit's netgen setup")


def lvs_of(gds, cell, d, cdl=None):
    return lvs.lvs(gds, cell.name, cdl or cell.path(".cdl"), d)


@pytest.fixture(scope="module")
def ref(work):
    """tap | inv | tap: taps tie the bodies, so inv's VNB is VGND and VPB is VPWR."""
    taps = [(("VGND", "VPWR"), TAP.name)] * 2
    inv = (("A", "VGND", "VGND", "VPWR", "VPWR", "Y"), INV.name)
    return lvs.reference(work / f"{TOP}.cdl", TOP, ("VGND", "VPWR"), [taps[0], inv, taps[1]],
                         [INV.path(".cdl"), TAP.path(".cdl")])


def row(gds_dir, out):
    return compose.sandwich(INV.name, gds_dir, out / f"{TOP}.gds")


@pytest.mark.parametrize("cell", ACTIVE, ids=lambda c: c.name)
def test_match(cell, gds_dir, work):
    r = lvs_of(gds_dir / f"{cell.name}.gds", cell, work / cell.name)
    assert r.match, r.text()[-3000:]


def test_tap_1_ports(gds_dir, work):
    spice = lvs.extract(gds_dir / f"{TAP.name}.gds", TAP.name, work / "tap")
    assert sorted(extract.ports(spice, TAP.name)) == sorted(extract.ports(TAP.path(".cdl"), TAP.name))


def test_tap_1_in_row(gds_dir, work, ref):
    r = lvs.lvs(row(gds_dir, work / "row"), TOP, ref, work / "row")
    assert r.match, r.text()[-3000:]


def test_fault_tap_contact(gds_dir, work, ref):
    bad = work / "cut_tap"
    bad.mkdir(exist_ok=True)
    shutil.copy(gds_dir / f"{INV.name}.gds", bad)
    faults.cut_contact(gds_dir / f"{TAP.name}.gds", TAP.name, bad / f"{TAP.name}.gds",
                       on=(L.TAP, L.NWELL), off=(), every=True)
    r = lvs.lvs(row(bad, bad), TOP, ref, bad)
    assert not r.match, "LVS matched a row whose taps do not contact the n-well"


@pytest.mark.parametrize("cell", ACTIVE, ids=lambda c: c.name)
def test_fault_gate_contact(cell, gds_dir, work):
    """cut_contact's default (a gate's poly contact) on each active cell."""
    d = work / "cut" / cell.name
    bad = faults.cut_contact(gds_dir / f"{cell.name}.gds", cell.name, d / f"{cell.name}.gds")
    assert not lvs_of(bad, cell, d).match, f"LVS matched {cell.name} without a gate contact"


# mux2_1 with A0 and S exchanged: in the layout's labels, then back (matches)
@pytest.mark.parametrize("back", [False, True], ids=["swapped", "swapped_back"])
def test_fault_swap_labels(back, gds_dir, work):
    d = work / "swap_labels"
    bad = faults.swap_labels(gds_dir / f"{MUX2.name}.gds", MUX2.name, d / f"{MUX2.name}.gds", *SWAP)
    if back:
        d = work / "swap_labels_back"
        bad = faults.swap_labels(bad, MUX2.name, d / f"{MUX2.name}.gds", *SWAP[::-1])
    assert lvs_of(bad, MUX2, d).match == back


def test_fault_swap_cdl(gds_dir, work):
    d = work / "swap_cdl"
    cdl = swapped(MUX2.path(".cdl"), d / f"{MUX2.name}.cdl", *SWAP)
    head = [c for c in cards(MUX2.path(".cdl")) if c[:1] == [".SUBCKT"]]
    assert [c for c in cards(cdl) if c[:1] == [".SUBCKT"]] == head
    assert not lvs_of(gds_dir / f"{MUX2.name}.gds", MUX2, d, cdl).match


def test_swap_cdl_source_drain(gds_dir, work):
    """The same rewrite, exchanging a device's own source and drain: netgen permutes them."""
    d = work / "swap_cdl_sd"
    cdl = swapped(MUX2.path(".cdl"), d / f"{MUX2.name}.cdl", "xb", "m1", dev="XMN1")
    assert cdl.read_text() != MUX2.path(".cdl").read_text()
    assert lvs_of(gds_dir / f"{MUX2.name}.gds", MUX2, d, cdl).match


# mux2_1's pm met1: cut through (fails), cut one grid step short of through (matches)
@pytest.mark.parametrize("short,match", [(0.0, False), (faults.GRID, True)], ids=["cut", "short"])
def test_fault_cut_pm(short, match, gds_dir, work):
    d = work / ("cut_pm_short" if short else "cut_pm")
    bad = faults.cut(gds_dir / f"{MUX2.name}.gds", MUX2.name, d / f"{MUX2.name}.gds", L.MET1,
                     pm_gap(short))
    assert lvs_of(bad, MUX2, d).match == match


def licons(gds, name):
    """(centre, how many licons join the same li1 shape to the same poly or diffusion
    terminal) of every licon of the cell."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == name).flatten()

    def get(layer):
        return cell.get_polygons(layer=layer[0], datatype=layer[1])
    li = gdstk.boolean(get(L.LI1), [], "or")
    poly = get(L.POLY)
    under = gdstk.boolean(poly, [], "or") + gdstk.boolean(get(L.DIFF), poly, "not")
    centres = []
    for c in get(L.LICON):
        (x0, y0), (x1, y1) = c.bounding_box()
        centres.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))

    def node(at):
        return tuple(next(k for k, s in enumerate(group) if s.contain(at)) for group in (li, under))
    return [(at, sum(node(o) == node(at) for o in centres)) for at in centres]


# A licon alone between its li1 shape and its terminal is the only contact of a gate or a
# diffusion terminal (a pad, an n strap): removed, LVS fails.  One of a p strap's two: the
# terminal keeps the other, LVS matches.
@pytest.mark.parametrize("alone", [True, False], ids=["only", "one_of_two"])
@pytest.mark.parametrize("cell", ACTIVE, ids=lambda c: c.name)
def test_fault_contact(cell, alone, gds_dir, work):
    gds = gds_dir / f"{cell.name}.gds"
    found = licons(gds, cell.name)
    picked = [at for at, n in found if (n == 1) == alone]
    if not alone and not picked:
        # a cell of narrow devices only (the ACFF: all 0.42 um) has no strap of two
        # licons: nothing to remove harmlessly; its intact layout's match is test_lvs
        print(f"{cell.name}: all {len(found)} licons alone, none in pairs")
        assert found and all(n == 1 for _, n in found)
        return
    assert picked, f"{cell.name}: no licon {'alone' if alone else 'in a pair'}"

    def matches(at):
        d = work / "contact" / cell.name / f"{at[0]}_{at[1]}"
        bad = faults.cut_contact(gds, cell.name, d / f"{cell.name}.gds", on=(), off=(), at=at)
        return lvs_of(bad, cell, d).match
    with ThreadPoolExecutor(JOBS) as pool:
        wrong = [at for at, m in zip(picked, pool.map(matches, picked)) if m == alone]
    kind = "alone" if alone else "in pairs"
    print(f"{cell.name}: {len(picked)} licons {kind} removed one at a time")
    verdict = "matched" if alone else "failed"
    assert not wrong, f"{cell.name}: LVS {verdict} without a licon {kind} at {wrong}"


@pytest.fixture(scope="module")
def spices(gds_dir, work, stage_cells):
    """Each active cell of the stage extracted once for the width cases."""
    return {c.name: lvs.extract(gds_dir / f"{c.name}.gds", c.name, work / "width" / c.name)
            for c in ACTIVE if c in stage_cells}


@pytest.mark.parametrize("cell", ACTIVE, ids=lambda c: c.name)
def test_width_tolerance_is_the_kits(cell):
    for dev, model in devices(cell.path(".cdl")).items():
        assert w_tolerance(model) == TOL, f"{cell.name} {dev}: {model}"


WIDTHS = [(c, dev) for c in ACTIVE for dev in sorted(devices(c.path(".cdl")))]


@pytest.mark.parametrize("k", list(SCALES))
@pytest.mark.parametrize("cell,dev", WIDTHS, ids=[f"{c.name}-{d}" for c, d in WIDTHS])
def test_width_off(cell, dev, k, spices, work):
    d = work / "width" / cell.name / f"{dev}_{k}"
    ref = scaled(cell.path(".cdl"), d / f"{cell.name}.cdl", dev, k)
    match, rpt = lvs.compare(spices[cell.name], cell.name, ref, cell.name, d)
    text = rpt.read_text()
    print(f"{cell.name} {dev} W x {k}: {'match' if match else 'mismatch'}")
    if SCALES[k]:
        assert match, text[-3000:]
    else:
        # the property netgen names is the width
        width = re.search(r"^\s*w circuit1", text, re.M)
        assert not match and lvs.PROPERTY in text and width, text[-3000:]
