"""The routed test block: synthesis, place and route, per-corner SPEF and STA against
spec.yaml's slack, merged-GDS DRC and LVS."""
import re

import gdstk
import pytest

from egret import kit, spec
from egret.signoff import block, klayout_drc, magic_drc
from egret.tech import layers as L

from conftest import BUILD

WORK = BUILD / "block"
FAULT = WORK / "fault"
STEP = 0.01      # ns: planted constraints put the worst slack this far past zero


@pytest.fixture(scope="module")
def res(lib_dir, gds_dir):
    kit.root()
    return block.run(WORK, lib_dir=lib_dir, gds_dir=gds_dir)


def planted_sdc(name, text):
    FAULT.mkdir(parents=True, exist_ok=True)
    path = FAULT / name
    path.write_text(text)
    return path


def timed(lib_dir, corner, sdc=block.SDC, spef=None, name="sta"):
    """OpenSTA on the routed block at `corner`, with a planted SDC or SPEF."""
    spef = spef or block.spef_file(WORK, corner)
    return block.sta(WORK, block.lib_file(lib_dir, corner), WORK / f"{block.TOP}.route.v",
                     spef, sdc, name)


def test_synthesis_keeps_the_structure(res):
    # 4 lines of 11 inverters, a 1-2-4 tree, 4 muxes and 4 tri-state drivers, each with the
    # inverter before it: nothing folded away
    assert res.cells == 51 + 4 + 4 + 4


ROW_CELLS = ["inv_1", "mux2_1", "einvp_1", "tap_1", "fill_1", "fill_2"]


def placed(def_text, name):
    """Some component of the DEF is an instance of egret_sc__<name>."""
    return bool(re.search(rf"^\s*- \S+ egret_sc__{name} ", def_text, re.M))


@pytest.mark.parametrize("name", ROW_CELLS)
def test_routed_netlist_holds_every_row_cell(res, name):
    """Placed and routed: each logic cell, the tap and the fills are in the routed DEF."""
    assert placed((WORK / "egret_block.def").read_text(), name)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_planted_missing_cell_is_caught(res, name):
    """The DEF with every instance of the cell renamed away no longer holds it."""
    text = (WORK / "egret_block.def").read_text().replace(f"egret_sc__{name} ", "other ")
    assert not placed(text, name)


def cell_warnings(log):
    """Warning lines of a tool's log that name one of our cells."""
    return [x for x in log.splitlines() if "warning" in x.lower() and "egret_sc__" in x]


@pytest.mark.parametrize("log", ["openroad.log", "synth.log"])
def test_tools_say_nothing_of_our_cells(res, log):
    assert cell_warnings((WORK / log).read_text()) == []


def test_planted_cell_warning_is_caught():
    line = "[WARNING ORD-0001] cell egret_sc__einvp_1 has no timing"
    assert cell_warnings(f"ok\n{line}\n") == [line]
    assert cell_warnings("[WARNING DRT-0349] LEF58_ENCLOSURE for layer mcon\n") == []


def test_sta_reports_a_path_through_our_cell(res):
    assert set(res.timing) == set(spec.corners())
    for t in res.timing.values():
        assert "data arrival time" in t.report
        assert re.search(r"/Y \(egret_sc__inv_1\)", t.report)


def test_slack_meets_spec(res):
    """Setup and hold worst slack >= 0 where spec.yaml `slack` asks for them."""
    for c, t in res.timing.items():
        print(f"{c}: setup {t.setup:.4f} ns, hold {t.hold:.4f} ns")
    assert not block.violations(res.timing)


def test_spef_read_at_every_corner(res):
    """Every signal net carries wire capacitance from its corner's SPEF."""
    for c, t in res.timing.items():
        assert not block.unwired(t), c


def test_each_corner_extracted_with_its_rc_rules(res):
    """What OpenRCX read for each SPEF is spec.yaml's RC corner of that corner."""
    log = (WORK / "openroad.log").read_text()
    want = {c: kit.root() / spec.load()["rc"][v["rc"]] for c, v in spec.corners().items()}
    assert block.rules_read(log) == want


def test_planted_rc_swap_is_caught(res):
    """The same log with the ss and ff rules swapped: the pairing check fails."""
    log = (WORK / "openroad.log").read_text()
    rc = spec.load()["rc"]
    bad = log.replace(rc["max"], "@").replace(rc["min"], rc["max"]).replace("@", rc["min"])
    want = {c: kit.root() / rc[v["rc"]] for c, v in spec.corners().items()}
    assert block.rules_read(bad) != want


def period_cut(res, corner, step):
    """The clock period that leaves `step` ns of setup slack at `corner`."""
    return spec.load()["block"]["clock"]["period"] - res.timing[corner].setup + step


@pytest.mark.parametrize("corner", spec.load()["slack"]["setup"])
@pytest.mark.parametrize("step", [-STEP, STEP])
def test_planted_period_just_past_zero_setup(res, lib_dir, corner, step):
    """The period cut to STEP past where setup slack crosses zero fails; STEP inside passes."""
    period = period_cut(res, corner, step)
    print(f"{corner}: setup slack crosses zero at {period - step:.4f} ns; planted {period:.4f}")
    text, n = re.subn(r"-period \S+", f"-period {period:.4f}", block.SDC.read_text())
    assert n == 1
    sdc = planted_sdc(f"period_{corner}_{step}.sdc", text)
    t = timed(lib_dir, corner, sdc, name=f"sta_period_{corner}_{step}")
    assert t.setup == pytest.approx(step, abs=2e-4)
    assert bool(block.violations({**res.timing, corner: t})) == (step < 0)


@pytest.mark.parametrize("corner", spec.load()["slack"]["hold"])
@pytest.mark.parametrize("step", [-STEP, STEP])
def test_planted_min_output_delay_just_past_zero_hold(res, lib_dir, corner, step):
    """A min output delay that leaves hold slack STEP past zero fails; STEP inside passes.
    Hold slack = arrival + min output delay, so the delay that zeroes it is known."""
    out = spec.load()["block"]["output_delay"]
    x = out - res.timing[corner].hold + step
    print(f"{corner}: hold slack crosses zero at min output delay {x - step:.4f} ns; planted {x:.4f}")
    clock = spec.load()["block"]["clock"]["name"]
    sdc = planted_sdc(f"hold_{corner}_{step}.sdc", block.SDC.read_text()
                      + f"set_output_delay -min {x:.4f} -clock {clock} [all_outputs]\n")
    t = timed(lib_dir, corner, sdc, name=f"sta_hold_{corner}_{step}")
    assert t.hold == pytest.approx(step, abs=2e-4)
    assert bool(block.violations({**res.timing, corner: t})) == (step < 0)


@pytest.mark.parametrize("kind", ["missing", "empty"])
def test_planted_spef_missing_or_empty_fails(res, lib_dir, kind):
    """OpenSTA stops on read_spef: no slack is reported from a block without parasitics."""
    corner = next(iter(spec.corners()))
    spef = FAULT / f"{kind}.spef"
    FAULT.mkdir(parents=True, exist_ok=True)
    spef.unlink(missing_ok=True)
    if kind == "empty":
        spef.write_text("")
    with pytest.raises(RuntimeError, match=rf"(?s)sta_{kind} failed .*Error: .*{spef.name}"):
        timed(lib_dir, corner, spef=spef, name=f"sta_{kind}")


def test_planted_spef_with_one_net_is_caught(res, lib_dir):
    """The SPEF cut after its first net: OpenSTA reads it, the other nets have no wire."""
    corner = next(iter(spec.corners()))
    text = block.spef_file(WORK, corner).read_text()
    first = text.index("*D_NET")
    spef = FAULT / "one_net.spef"
    spef.write_text(text[:text.index("*END", first) + len("*END")] + "\n")
    t = timed(lib_dir, corner, spef=spef, name="sta_one_net")
    assert block.unwired(t)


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
    bad = FAULT / "drc.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(bad))
    assert magic_drc.drc(bad, block.TOP, bad.parent / "magic").count > 0
    assert klayout_drc.drc(bad, block.TOP, bad.parent / "klayout").count > 0


def test_planted_lvs_fault_is_caught(res):
    """One inverter input moved onto port f in the reference netlist: LVS must fail."""
    text = (WORK / f"{block.TOP}.pwr.v").read_text()
    net = next(n for n in re.findall(r"\.A\(([^)]+)\)", text) if n.strip() != "f")
    bad = FAULT / "rewired.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text.replace(f".A({net})", ".A(f)", 1))
    spice = WORK / "lvs" / f"{block.TOP}.spice"
    assert not block.compare(FAULT, spice, bad)
