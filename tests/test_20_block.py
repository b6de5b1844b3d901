"""The routed test block: synthesis, timing, place and route, merged-GDS DRC and LVS."""
import re

import gdstk
import pytest

from egret import kit
from egret.signoff import block, klayout_drc, magic_drc
from egret.tech import layers as L

from conftest import BUILD

WORK = BUILD / "block"


@pytest.fixture(scope="module")
def res(lib_dir, gds_dir):
    kit.root()
    return block.run(WORK, liberty=lib_dir / "egret_sc__tt_025C_1v80.lib",
                     lef=lib_dir / "egret_sc.lef", gds_dir=gds_dir)


def test_synthesis_keeps_the_inverters(res):
    # 4 lines of 11 and a 1-2-4 tree: nothing folded away
    assert res.cells == 51


def test_sta_reports_a_path_through_our_cell(res):
    assert "data arrival time" in res.sta
    assert re.search(r"/Y \(egret_sc__inv_1\)", res.sta)


def test_taps_within_latchup_pitch(res):
    """Every row has a tap at both ends and none further apart than TAP_PITCH_SITES."""
    rows = {}
    for x, y in re.findall(r"egret_sc__tap_1 .*?\( (\d+) (\d+) \)", (WORK / "egret_block.def").read_text()):
        rows.setdefault(int(y), []).append(int(x))
    assert len(rows) >= 4
    pitch = block.row.TAP_PITCH_SITES * block.row.SITE_W * 1000
    for xs in rows.values():
        xs.sort()
        assert len(xs) >= 2 and max(b - a for a, b in zip(xs, xs[1:])) <= pitch


def test_route_clean(res):
    assert res.drvs == 0
    assert (WORK / "route_drc.rpt").read_text().strip() == ""


def test_merged_gds_magic_drc_clean(res):
    assert res.magic.count == 0, res.magic.reasons


def test_merged_gds_klayout_drc_clean(res):
    assert res.klayout.count == 0, res.klayout.rules


def test_lvs_matches(res):
    assert res.lvs


def test_planted_drc_fault_is_caught(res):
    """A 0.10 um li1 square (li.1 is 0.17) in the block's corner: both decks see it."""
    lib = gdstk.read_gds(str(res.gds))
    top = next(c for c in lib.cells if c.name == block.TOP)
    top.add(gdstk.rectangle((0.3, 0.3), (0.4, 0.4), layer=L.LI1[0], datatype=L.LI1[1]))
    bad = WORK / "fault" / "drc.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(bad))
    assert magic_drc.drc(bad, block.TOP, bad.parent / "magic").count > 0
    assert klayout_drc.drc(bad, block.TOP, bad.parent / "klayout").count > 0


def test_planted_lvs_fault_is_caught(res):
    """One inverter input moved onto port f in the reference netlist: LVS must fail."""
    text = (WORK / f"{block.TOP}.pwr.v").read_text()
    net = next(n for n in re.findall(r"\.A\(([^)]+)\)", text) if n.strip() != "f")
    bad = WORK / "fault" / "rewired.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text.replace(f".A({net})", ".A(f)", 1))
    spice = WORK / "lvs" / f"{block.TOP}.spice"
    assert not block.compare(WORK / "fault", spice, bad)
