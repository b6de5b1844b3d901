"""Calibration of our characterizer: egret/char's bench run on the kit's own hd inv_1
netlist (libs.ref/sky130_fd_sc_hd/spice) must reproduce hd's own tt Liberty within
LIMIT at POINTS, for every table entry type and the pin capacitances, and agree on
timing_sense, related_pin and the corner the header states.

POINTS: hd's index points (3, 3) and (4, 4) of its 7x7 tables, and between them the
block's SDC operating point (input transition 0.05 ns, load 0.005 pF, spec.yaml).
Leakage does not agree (see LEAKAGE_NOTE): it stands in UNMET.md, and a test fails
when that row and the measurement disagree.
The kit's netlist and library are cut into this test's scratch folder only.
"""
import pytest

import kitcal
import libplant as plant
from egret import spec
from egret.cells import ROOT, Cell
from egret.char import bench, corners as cc, libparse as lp, tables
from egret.char.logic import arcs, when

HD = Cell("sky130_fd_sc_hd__inv_1", "hd", 3, ("A",), ("Y",), {"Y": "!A"})
CORNER = cc.BY_NAME["tt_025C_1v80"]          # hd's tt_025C_1v80 library is this corner
SS = "ss_100C_1v60"
BLOCK = spec.load()["block"]
POINTS = ((0.0531329, 0.00356533), (BLOCK["input_transition"], BLOCK["load"]),
          (0.122474, 0.00952062))            # ns, pF
LIMIT = 0.20
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_power", "fall_power")
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")
# The installed models put most leakage in the off device's drain junction (A low:
# 1.81 of the 1.92 pA VPWR gives leaves by VNB; the nfet channel's 0.11 pA alone is
# the kit's 0.000196 nW), which the kit's figures do not show.
LEAKAGE_NOTE = "leakage: the kit's figures come from other leakage models (UNMET.md)"
UNMET_ROW = "calibration: leakage"


@pytest.fixture(scope="module")
def hd_files(work):
    """The kit's inv_1 subckt and its Liberty cell group, cut into the scratch folder."""
    return (kitcal.cut_spice(HD.name, work),
            {c: kitcal.cut_lib(HD.name, c, work) for c in (CORNER.name, SS)})


@pytest.fixture(scope="module")
def ours(hd_files, work):
    """{(entry, point): figure in Liberty units} of egret/char's bench on the kit netlist,
    and the leakage per `when`."""
    spice, _ = hd_files
    arc = arcs(HD)[0]
    vecs = [bench.Vector(arc, s, l) for s, l in POINTS]
    res = bench.simulate(HD, spice, HD.name, CORNER, vecs, work / "run")
    figs = tables.figures(HD, CORNER, res, vecs)
    out = {(e, (v.slew, v.load)): f[e] for v, f in zip(vecs, figs) for e in TABLES}
    r, f = figs[0]["rise_capacitance"], figs[0]["fall_capacitance"]
    out.update({("rise_capacitance", None): r, ("fall_capacitance", None): f,
                ("capacitance", None): (r + f) / 2})
    leak = tables.leakage(HD, CORNER, res)
    return out, arc, {when(st): p for st, p in leak}


def kit_figures(path):
    """{(entry, point): figure} of the kit's Liberty copy, as `ours` keys it."""
    lib = lp.read(path)
    pin = lp.cell(lib, HD.name).one("pin", "A")
    out = {(e, None): float(pin.attrs[e]) for e in CAPS}
    for e in TABLES:
        t = lp.arc_table(lib, HD.name, "Y", e, "A")
        out.update({(e, p): t.at(*p) for p in POINTS})
    return out


def rows(ours_fig, path):
    kitf = kit_figures(path)
    return [(e, p, o, kitf[(e, p)], o / kitf[(e, p)]) for (e, p), o in ours_fig.items()]


def misses(ours_all, path):
    """Every disagreement of our characterizer with the kit's Liberty copy `path`."""
    fig, arc, _ = ours_all
    bad = [(e, p) for e, p, o, k, r in rows(fig, path) if abs(o - k) > LIMIT * abs(k)]
    lib = lp.read(path)
    bad += kitcal.header_misses(lib, CORNER)
    for g in lp.cell(lib, HD.name).one("pin", arc.out).find("timing"):
        if g.attrs.get("timing_sense") != arc.sense:
            bad.append(("timing_sense", None))
        if g.attrs.get("related_pin") != arc.pin:
            bad.append(("related_pin", None))
    return sorted(bad, key=str)


def test_points_are_where_stated(hd_files):
    lib = lp.read(hd_files[1][CORNER.name])
    for e in TABLES:
        tab = lp.arc_table(lib, HD.name, "Y", e, "A")
        on = [None not in (kitcal.on_grid(tab.index_1, s), kitcal.on_grid(tab.index_2, l))
              for s, l in POINTS]
        assert on == [True, False, True], e


def test_calibration_table(ours, hd_files):
    fig, _, leak = ours
    path = hd_files[1][CORNER.name]
    print(f"\nour characterizer on the kit's {HD.name} netlist vs "
          f"{kitcal.kit_lib(CORNER.name).name} (ns, pF, pJ)\n"
          f"{'entry':17s} {'slew, load':>22s} {'ours':>10s} {'kit':>10s} ratio")
    for e, p, o, k, r in rows(fig, path):
        at = f"{p[0]:g}, {p[1]:g}" if p else "-"
        print(f"{e:17s} {at:>22s} {o:10.5f} {k:10.5f} {r:.3f}")
    kl = {w.attrs["when"]: float(w.attrs["value"])
          for w in lp.cell(lp.read(path), HD.name).find("leakage_power")}
    for w, p in leak.items():
        print(f"{'leakage ' + w:17s} {'(nW)':>22s} {p:10.5f} {kl[w]:10.5f} {p / kl[w]:.3f}")
    print(LEAKAGE_NOTE)
    assert misses(ours, path) == []


def _moved(ours, hd_files, work, key, k):
    """(kit copy with figure `key` set so that ours / kit = k, whether one value moved):
    a grid point moves one table value (and so the block point beside it a little), a
    point between index points the whole table."""
    fig = ours[0]
    e, p = key
    path = hd_files[1][CORNER.name]
    text = path.read_text()
    if p is None:
        s, t = plant.scalar_span(text, e)
        return kitcal.planted(work, f"{e}_{k}", text[:s] + f"{fig[key] / k:.10g}" + text[t:]), True
    tab = lp.arc_table(lp.read(path), HD.name, "Y", e, "A")
    i, j = kitcal.on_grid(tab.index_1, p[0]), kitcal.on_grid(tab.index_2, p[1])
    if i is not None and j is not None:
        text = plant.set_value(text, e, i, j, fig[key] / k)
        return kitcal.planted(work, f"{e}_{p}_{k}", text), True
    text = plant.scale_table(text, e, fig[key] / k / tab.at(*p))
    return kitcal.planted(work, f"{e}_{p}_{k}", text), False


@pytest.mark.parametrize("k,fails", [(1.21, True), (0.79, True), (1.19, False), (0.81, False)])
def test_just_past_the_limit(ours, hd_files, work, k, fails):
    for key in ours[0]:
        path, alone = _moved(ours, hd_files, work, key, k)
        bad = misses(ours, path)
        assert alone == (key[1] != POINTS[1]), key
        assert (key in bad) == fails, key
        assert [b for b in bad if b[0] != key[0]] == [], key   # no other entry moved


@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"),
                                 ("rise_transition", "fall_transition")])
def test_rise_and_fall_swapped_fail(ours, hd_files, work, a, b):
    text = plant.swap_tables(hd_files[1][CORNER.name].read_text(), a, b)
    bad = misses(ours, kitcal.planted(work, f"swap_{a}", text))
    assert {e for e, _ in bad} == {a, b}


@pytest.mark.parametrize("k", (2.0, 0.5))
def test_scaled_kit_values_fail(ours, hd_files, work, k):
    for e in TABLES + CAPS:
        text = hd_files[1][CORNER.name].read_text()
        text = (plant.scale_table if e in TABLES else plant.scale_scalar)(text, e, k)
        bad = misses(ours, kitcal.planted(work, f"x{k}_{e}", text))
        assert {b for b, _ in bad} == {e}, e


def test_timing_sense_flipped_fails(ours, hd_files, work):
    text = hd_files[1][CORNER.name].read_text().replace(
        'timing_sense : "negative_unate"', 'timing_sense : "positive_unate"')
    assert misses(ours, kitcal.planted(work, "sense", text)) == [("timing_sense", None)]


def test_ss_table_in_tt_file_fails(ours, hd_files, work):
    tt, ss = (hd_files[1][c].read_text() for c in (CORNER.name, SS))
    bad = misses(ours, kitcal.planted(work, "ss_in_tt", plant.copy_table(tt, ss, "cell_fall")))
    assert {e for e, _ in bad} == {"cell_fall"}


@pytest.mark.parametrize("attr", ["nom_temperature", "temperature"])
def test_wrong_header_temperature_fails(ours, hd_files, work, attr):
    text = plant.set_attr(hd_files[1][CORNER.name].read_text(), attr, f"{CORNER.temp + 1:.10f}")
    assert misses(ours, kitcal.planted(work, f"temp_{attr}", text)) == [(attr, None)]


def leakage_ratios(ours, hd_files):
    kl = {w.attrs["when"]: float(w.attrs["value"])
          for w in lp.cell(lp.read(hd_files[1][CORNER.name]), HD.name).find("leakage_power")}
    return {w: p / kl[w] for w, p in ours[2].items()}


def test_leakage_miss_stands_in_unmet(ours, hd_files):
    """Leakage within LIMIT of the kit's, or a row of UNMET.md saying it is not."""
    r = leakage_ratios(ours, hd_files)
    met = all(abs(x - 1) <= LIMIT for x in r.values())
    listed = UNMET_ROW in (ROOT / "UNMET.md").read_text()
    assert met != listed, f"leakage ours/kit {r}; UNMET.md row: {listed}"
