"""LVS: Magic extraction against the hand-written CDL through netgen.  The tap has no devices,
so netgen cannot compare it alone: its ports are compared, and it is proven in a row
(tap | inv_1 | tap) where it alone joins inv_1's VPB to VPWR and VNB to VGND.

Just past netgen's width tolerance (the kit's setup gives each of our device models w 1%):
a copy of inv_1's hand CDL with one device's W times 1.02 or 0.98 is a property error; times
1.005 or 0.995 it still matches."""
import re
import shutil

import pytest

from egret import kit
from egret.cells import BY_NAME, TAP
from egret.signoff import compose, extract, faults, lvs
from egret.tech import layers as L

INV = BY_NAME[compose.INV]
TOP = f"sandwich_{INV.name}"
W = re.compile(r"(\bW=)([0-9.eE+-]+)", re.I)
TOL = 0.01                   # netgen's w tolerance for our models in the kit's setup
SCALES = {1.02: False, 0.98: False, 1.005: True, 0.995: True}    # W factor -> must match


def devices(cdl):
    """Device cards of the hand CDL: name -> model, read at test time (widths change)."""
    cards = [x.split() for x in cdl.read_text().replace("\n+", " ").splitlines()]
    return {c[0]: c[5] for c in cards if c and c[0][:1].upper() == "X" and W.search(" ".join(c))}


def scaled(cdl, out, dev, k):
    """A copy of `cdl` with device `dev`'s W times k."""
    lines = cdl.read_text().splitlines()
    for i, x in enumerate(lines):
        if x.split()[:1] == [dev]:
            lines[i] = W.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g}", x)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def w_tolerance(model):
    """netgen's w tolerance for `model` in the kit's setup: the foreach after its device list."""
    for block in kit.netgen_setup().read_text().split("set devices {}")[1:]:
        if re.search(rf"lappend devices {model}\s", block):
            return float(re.search(r"tolerance[^\n]*\{w ([0-9.]+)\}", block).group(1))
    raise KeyError(f"{model} not in the kit's netgen setup")


@pytest.fixture(scope="module")
def ref(work):
    """tap | inv | tap: taps tie the bodies, so inv's VNB is VGND and VPB is VPWR."""
    taps = [(("VGND", "VPWR"), TAP.name)] * 2
    inv = (("A", "VGND", "VGND", "VPWR", "VPWR", "Y"), INV.name)
    return lvs.reference(work / f"{TOP}.cdl", TOP, ("VGND", "VPWR"), [taps[0], inv, taps[1]],
                         [INV.path(".cdl"), TAP.path(".cdl")])


def row(gds_dir, out):
    return compose.sandwich(INV.name, gds_dir, out / f"{TOP}.gds")


def test_inv_1(gds_dir, work):
    r = lvs.lvs(gds_dir / f"{INV.name}.gds", INV.name, INV.path(".cdl"), work / "inv")
    assert r.match, r.text()[-3000:]


def test_tap_1_ports(gds_dir, work):
    spice = lvs.extract(gds_dir / f"{TAP.name}.gds", TAP.name, work / "tap")
    assert sorted(extract.ports(spice, TAP.name)) == sorted(extract.ports(TAP.path(".cdl"), TAP.name))


def test_tap_1_in_row(gds_dir, work, ref):
    r = lvs.lvs(row(gds_dir, work / "row"), TOP, ref, work / "row")
    assert r.match, r.text()[-3000:]


def test_fault_gate_contact(gds_dir, work):
    bad = faults.cut_contact(gds_dir / f"{INV.name}.gds", INV.name, work / "cut" / "inv.gds")
    r = lvs.lvs(bad, INV.name, INV.path(".cdl"), work / "cut")
    assert not r.match, "LVS matched an inverter without its gate contact"


def test_fault_tap_contact(gds_dir, work, ref):
    bad = work / "cut_tap"
    bad.mkdir(exist_ok=True)
    shutil.copy(gds_dir / f"{INV.name}.gds", bad)
    faults.cut_contact(gds_dir / f"{TAP.name}.gds", TAP.name, bad / f"{TAP.name}.gds",
                       on=(L.TAP, L.NWELL), off=(), every=True)
    r = lvs.lvs(row(bad, bad), TOP, ref, bad)
    assert not r.match, "LVS matched a row whose taps do not contact the n-well"


@pytest.fixture(scope="module")
def inv_spice(gds_dir, work):
    return lvs.extract(gds_dir / f"{INV.name}.gds", INV.name, work / "width")


def test_width_tolerance_is_the_kits():
    for dev, model in devices(INV.path(".cdl")).items():
        assert w_tolerance(model) == TOL, f"{dev}: {model}"


@pytest.mark.parametrize("k", list(SCALES))
@pytest.mark.parametrize("dev", sorted(devices(INV.path(".cdl"))))
def test_width_off(dev, k, inv_spice, work):
    d = work / "width" / f"{dev}_{k}"
    ref = scaled(INV.path(".cdl"), d / f"{INV.name}.cdl", dev, k)
    match, rpt = lvs.compare(inv_spice, INV.name, ref, INV.name, d)
    text = rpt.read_text()
    print(f"{dev} W x {k}: {'match' if match else 'mismatch'}")
    if SCALES[k]:
        assert match, text[-3000:]
    else:
        # the property netgen names is the width
        width = re.search(r"^\s*w circuit1", text, re.M)
        assert not match and lvs.PROPERTY in text and width, text[-3000:]
