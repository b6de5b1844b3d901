"""R+C extraction: inv_1's extracted netlist has the cell's pins in hd order and, in a
transient at every corner, follows its function (Y = !A) to within 10% of the rails on every
input edge from both starting states.  A netlist without its nfet is caught, and a sample
just past 10% of VDD from its rail is a miss while one just inside is not."""
import dataclasses
import re

import pytest

from egret.cells import BY_NAME
from egret.char import corners as cc, follow, logic
from egret.signoff import extract

INV = BY_NAME["egret_sc__inv_1"]


@pytest.fixture(scope="module")
def spice(gds_dir, work):
    return extract.extract(gds_dir / f"{INV.name}.gds", INV.name, work / "ext", INV)


def test_ports_in_hd_order(spice):
    assert extract.ports(spice, INV.name) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_has_parasitics(spice):
    text = spice.read_text()
    assert "**FLOATING" not in text
    assert re.search(r"^R\d+ ", text, re.M) and re.search(r"^C\d+ ", text, re.M)
    assert models(text) == models(INV.path(".cdl").read_text())   # the hand-written CDL's


def models(netlist):
    """Sorted device models of a netlist's X cards (a width under 0.42 makes a special_nfet)."""
    return sorted(re.findall(r"^X\S+ .* (sky130_fd_pr__\w+) ", netlist, re.M | re.I))


@pytest.fixture(scope="module")
def samples(spice, work):
    return {c.name: follow.simulate(INV, spice, c, work / "follow") for c in cc.CORNERS}


@pytest.mark.parametrize("corner", cc.CORNERS, ids=lambda c: c.name)
def test_follows_function(samples, corner):
    got = samples[corner.name]
    assert len(got) == len(follow.cases(INV)) * len(follow.T) == 6
    assert follow.misses(INV, corner, got) == []


def test_missing_nfet_is_caught(spice, work):
    text = spice.read_text()
    broken = work / "no_nfet.spice"
    broken.write_text(re.sub(r"^X\S+ .*_nfet_01v8 .*\n", "", text, flags=re.M))
    assert len(models(broken.read_text())) == len(models(text)) - 1
    assert follow.follow(INV, broken, cc.CORNERS[0], work / "fault") != []


def test_wrong_function_is_caught(samples):
    buf = dataclasses.replace(INV, function={"Y": "A"})
    corner = cc.CORNERS[0]
    assert len(follow.misses(buf, corner, samples[corner.name])) == 6


def ideal(cell, corner):
    """Samples each exactly at the rail the function asks for."""
    got = {}
    for k, (pin, start, st) in enumerate(follow.cases(cell)):
        for o in cell.outputs:
            for s in range(len(follow.T)):
                want = logic.evaluate(cell.function[o], follow.expected(st, pin, s))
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
