"""R+C extraction: each logic cell's extracted netlist has the cell's pins in hd order and,
in a transient at every corner, follows its Verilog model from every input vector through
every single-input toggle, within 10% of the rails.  einvp_1's output, loaded by 100 kohm to
one rail and then the other, sits at that rail while disabled (its leakage is printed).

Planted, each must fail: inv_1 without its nfet; a model with another function; einvp_1
taken for an always-driving inverter; mux2_1 with A0 and S exchanged in a copy of the
layout's labels and, separately, in a copy of its CDL (the CDL itself follows), and with
pm's met1 cut open; and a sample just past 10% of VDD from its rail is a miss while one
just inside is not."""
import dataclasses
import re

import pytest

from muxfaults import SWAP, pm_gap, swapped

from egret.cells import BY_NAME, CELLS
from egret.char import corners as cc, follow, logic
from egret.signoff import extract, faults
from egret.tech import layers as L

LOGIC = [c for c in CELLS if c.logic]
INV, MUX, EINV = (BY_NAME[f"egret_sc__{n}"] for n in ("inv_1", "mux2_1", "einvp_1"))
FIRST = cc.CORNERS[0]


@pytest.fixture(scope="module")
def spices(gds_dir, work):
    return {c.name: extract.extract(gds_dir / f"{c.name}.gds", c.name, work / "ext", c)
            for c in LOGIC}


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_ports_in_hd_order(spices, cell):
    assert extract.ports(spices[cell.name], cell.name) == \
        [*cell.inputs, "VGND", "VNB", "VPB", "VPWR", *cell.outputs]


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_has_parasitics(spices, cell):
    text = spices[cell.name].read_text()
    assert "**FLOATING" not in text
    assert re.search(r"^R\d+ ", text, re.M) and re.search(r"^C\d+ ", text, re.M)
    assert models(text) == models(cell.path(".cdl").read_text())   # the hand-written CDL's


def models(netlist):
    """Sorted device models of a netlist's X cards (a width under 0.42 makes a special_nfet)."""
    return sorted(re.findall(r"^X\S+ .* (sky130_fd_pr__\w+) ", netlist, re.M | re.I))


@pytest.fixture(scope="module")
def samples(spices, work):
    """{(cell, corner, pull): samples} of every logic cell at every corner and pull."""
    return {(c.name, k.name, p): follow.simulate(c, spices[c.name], k, work / "follow" / c.name, p)
            for c in LOGIC for k in cc.CORNERS for p in follow.pulls(c)}


@pytest.mark.parametrize("corner", cc.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_follows_model(samples, cell, corner):
    for p in follow.pulls(cell):
        got = samples[cell.name, corner.name, p]
        assert len(got) == len(follow.cases(cell)) * len(cell.outputs) * len(follow.T)
        assert len(follow.cases(cell)) == 2 ** len(cell.inputs) * len(cell.inputs)
        assert follow.misses(cell, corner, got, p) == [], f"pull {p}"


OFF_LIMIT = 1e-6     # A: more than this into a disabled output is a driver left on, a fight


def fights(cur):
    """Held outputs that draw more than OFF_LIMIT: not really switched off."""
    return [k for k, i in cur.items() if abs(i) > OFF_LIMIT]


@pytest.mark.parametrize("corner", cc.CORNERS, ids=lambda c: c.name)
def test_disabled_output_leakage(spices, corner, work):
    """The current a disabled einvp_1 output draws held at each rail: printed (the figure),
    and far below a driver's (the check)."""
    cur = follow.off_current(EINV, spices[EINV.name], corner, work / "off" / EINV.name)
    assert len(cur) == len(follow.off_states(EINV, "Z")) * 2
    for (o, st, held), i in sorted(cur.items()):
        print(f"{corner.name} {o} ({st}) held at {held}: {i * 1e12:.2f} pA into the pin")
    assert fights(cur) == []


@pytest.mark.parametrize("k,caught", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_fight_limit(k, caught):
    """A held output drawing just past OFF_LIMIT either way is caught; just inside is not."""
    assert bool(fights({("Z", "!A&!TE", 0): k * OFF_LIMIT})) == caught


def test_missing_nfet_is_caught(spices, work):
    text = spices[INV.name].read_text()
    broken = work / "no_nfet.spice"
    broken.write_text(re.sub(r"^X\S+ .*_nfet_01v8 .*\n", "", text, count=1, flags=re.M))
    assert len(models(broken.read_text())) == len(models(text)) - 1
    assert follow.follow(INV, broken, FIRST, work / "fault") != []


@pytest.mark.parametrize("cell,fn", [(INV, {"Y": "A"}), (MUX, {"X": "(A0&S) | (A1&!S)"}),
                                     (EINV, {"Z": "A"})], ids=lambda v: getattr(v, "name", ""))
def test_wrong_function_is_caught(samples, cell, fn):
    other = dataclasses.replace(cell, function=fn)
    assert follow.misses(other, FIRST, samples[cell.name, FIRST.name, None])


@pytest.mark.parametrize("pull", (0, 1))
def test_einvp_taken_for_a_driver_is_caught(samples, pull):
    """A model whose `z` is never true wants !A while TE = 0: the run pulled to the rail
    !A is not (A = pull) misses."""
    driver = dataclasses.replace(EINV, three_state={"Z": "TE&!TE"})
    got = samples[EINV.name, FIRST.name, pull]
    assert follow.misses(driver, FIRST, got, None)
    assert follow.misses(EINV, FIRST, got, pull) == []


@pytest.mark.parametrize("fault", ["swap_a0_s", "cut_pm"])
def test_mux_fault_fails_function(gds_dir, work, fault):
    d = work / fault
    src = gds_dir / f"{MUX.name}.gds"
    if fault == "swap_a0_s":
        bad = faults.swap_labels(src, MUX.name, d / f"{MUX.name}.gds", *SWAP)
    else:
        bad = faults.cut(src, MUX.name, d / f"{MUX.name}.gds", L.MET1, pm_gap())
    spice = extract.extract(bad, MUX.name, d / "ext", MUX)
    assert follow.follow(MUX, spice, FIRST, d / "follow") != []


@pytest.mark.parametrize("swap", [False, True], ids=["cdl", "cdl_swapped"])
def test_mux_cdl_swap_fails_function(work, swap):
    """The hand CDL itself follows the model; a copy with A0 and S exchanged on its device
    terminals does not."""
    d = work / f"cdl_{swap}"
    cdl = MUX.path(".cdl")
    if swap:
        cdl = swapped(cdl, d / f"{MUX.name}.cdl", *SWAP)
    assert bool(follow.follow(MUX, cdl, FIRST, d / "follow")) == swap


def ideal(cell, corner, pull=None):
    """Samples each exactly at the rail the model asks for."""
    got = {}
    for k, (pin, st) in enumerate(follow.cases(cell)):
        for o in cell.outputs:
            for s in range(len(follow.T)):
                want = follow.level(cell, o, follow.expected(st, pin, s), pull)
                got[(k, f"{o}_{s}")] = want * corner.vdd
    return got


# (wanted level, sample in VDD, passes): either side of each rail's 10% limit, and at it.
SWINGS = [(1, 0.89, False), (1, 0.91, True), (1, 0.90, True), (1, 1.11, False), (1, 1.09, True),
          (0, 0.11, False), (0, 0.09, True), (0, 0.10, True), (0, -0.11, False), (0, -0.09, True)]


@pytest.mark.parametrize("corner", cc.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("want,level,ok", SWINGS, ids=str)
def test_swing_limit(corner, want, level, ok):
    got = ideal(INV, corner)
    assert follow.misses(INV, corner, got) == []
    key = next(k for k, v in got.items() if v == want * corner.vdd)
    got[key] = level * corner.vdd
    assert (follow.misses(INV, corner, got) == []) == ok
    assert follow.SWING == 0.10


@pytest.mark.parametrize("pull", (0, 1))
def test_pulled_z_limit(pull):
    """A disabled sample 0.11 VDD off its pull rail is a miss; 0.09 is not."""
    got = ideal(EINV, FIRST, pull)
    key = next(k for k, (pin, st) in enumerate(follow.cases(EINV))
               if logic.evaluate(EINV.three_state["Z"], st))
    for off, ok in ((0.11, False), (0.09, True)):
        g = dict(got)
        g[(key, "Z_0")] = (pull + (off if pull == 0 else -off)) * FIRST.vdd
        assert (follow.misses(EINV, FIRST, g, pull) == []) == ok
