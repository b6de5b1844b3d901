"""Independent bench: every committed Liberty entry of inv_1, at every spec.yaml corner,
against plain SPICE decks (tests/cases/bench, run by tests/plainbench.py) that share no
code with egret/char, on the R+C extracted cell at one point between index points.

A table is read at POINT by bilinear interpolation and must lie within LIMIT of the
deck; capacitances and leakage per input state likewise; timing_sense and related_pin
must say what the decks saw; the header must state spec.yaml's corner.  egret.char's
libparse is used to read the Liberty only.
"""
import re
from pathlib import Path

import pytest

import libheader
import libplant as plant
import plainbench as pb
from egret import spec
from egret.cells import BY_NAME
from egret.char import libparse as lp
from egret.signoff import extract

INV = BY_NAME[pb.TOP]
# ns, pF: between the 2nd and 3rd index of both axes of the tables (checked below).
POINT = (0.035, 0.002)
LIMIT = 0.10
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_power", "fall_power")
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")
LEAK = {"leakage[!A]": "leakage_a0", "leakage[A]": "leakage_a1"}   # per `when`: deck measure
ENTRIES = TABLES + CAPS + tuple(LEAK)
CORNERS = list(spec.corners())
TT, SS = (next(n for n in CORNERS if spec.corners()[n]["model"] == m) for m in ("tt", "ss"))
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def committed(corner):
    return INV.path(f"__{corner}.lib")


@pytest.fixture(scope="module")
def deck(gds_dir, work):
    spice = extract.extract(Path(gds_dir) / f"{INV.name}.gds", INV.name, work / "extract", INV)
    return pb.run(spice, *POINT, work / "bench")


# -- reading a Liberty ------------------------------------------------------------------

def unit(text, base):
    """SI value of a unit string such as '1ns', '1nW', 'pf' (base 's', 'W', 'f')."""
    m = re.fullmatch(rf"\s*(\d*\.?\d*)\s*([fpnum]?){base}\s*", text, re.I)
    if not m:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    return float(m[1] or 1) * PREFIX[m[2].lower()]


def units(lib):
    """SI per Liberty unit: time, capacitance, energy (cap x V^2), leakage power."""
    n, cu = lib.attrs["capacitive_load_unit"]
    cap = float(n) * unit(cu, "f")
    volt = unit(lib.attrs["voltage_unit"], "V")
    return {"time": unit(lib.attrs["time_unit"], "s"), "cap": cap,
            "energy": cap * volt ** 2, "leak": unit(lib.attrs["leakage_power_unit"], "W")}


def kind_unit(entry, u):
    if entry in CAPS:
        return u["cap"]
    if entry in LEAK:
        return u["leak"]
    return u["energy"] if entry.endswith("_power") else u["time"]


def figures(lib):
    """[(entry, where, SI value at POINT)] of every entry of the cell, and the arcs'
    [(where, timing_sense, related_pin)]."""
    u, c = units(lib), lp.cell(lib, INV.name)
    vals, arcs = [], []
    for w in c.find("leakage_power"):
        vals.append((f"leakage[{w.attrs.get('when', '').replace(' ', '')}]", "leakage_power",
                     float(w.attrs["value"]) * u["leak"]))
    for p in c.find("pin"):
        for e in CAPS:
            if e in p.attrs:
                vals.append((e, f"pin {p.args[0]}", float(p.attrs[e]) * u["cap"]))
        for g in p.find("timing") + p.find("internal_power"):
            where = f"pin {p.args[0]} {g.kind} of {g.attrs.get('related_pin')}"
            arcs.append((where, g.attrs.get("timing_sense"), g.attrs.get("related_pin")))
            for e in TABLES:
                for t in g.find(e):
                    tab = lp.table(t)
                    off = POINT[0] not in tab.index_1 and POINT[1] not in tab.index_2
                    inside = tab.index_1[0] < POINT[0] < tab.index_1[-1] and \
                        tab.index_2[0] < POINT[1] < tab.index_2[-1]
                    assert off and inside, f"{where} {e}: {POINT} is not between index points"
                    vals.append((e, where, tab.at(*POINT) * kind_unit(e, u)))
    return vals, arcs


# -- the check --------------------------------------------------------------------------

def deck_value(meas, entry):
    if entry == "capacitance":     # Liberty's pin capacitance: the mean of rise and fall
        return (meas["rise_capacitance"] + meas["fall_capacitance"]) / 2
    return meas[LEAK.get(entry, entry)]


def rows(path, meas):
    """[(entry, where, Liberty SI, deck SI)] of the file at POINT."""
    vals, _ = figures(lp.read(path))
    return [(e, w, v, deck_value(meas, e)) for e, w, v in vals if e in ENTRIES]


def misses(path, corner, meas):
    """Every disagreement of the Liberty `path` with the decks at `corner` (empty: pass)."""
    lib = lp.read(path)
    bad = [("header", k, a, b) for k, a, b in libheader.problems(path, INV, corner)]
    found = rows(path, meas)
    for e, w, v, d in found:
        if abs(v - d) > LIMIT * abs(d):
            bad.append((e, w, v, d))
    for e in sorted(set(ENTRIES) - {r[0] for r in found}):
        bad.append((e, "missing", None, deck_value(meas, e)))
    _, arcs = figures(lib)
    sense = pb.sense(meas)
    for where, s, rel in arcs:
        if rel != pb.PIN:
            bad.append(("related_pin", where, rel, pb.PIN))
        if "timing" in where and s != sense:
            bad.append(("timing_sense", where, s, sense))
    return bad


def kinds(bad):
    return sorted({b[0] for b in bad})


# -- planting faults into a copy --------------------------------------------------------

def scale(text, entry, f):
    return (plant.scale_table if entry in TABLES else plant.scale_scalar)(text, entry, f)


def planted(work, name, text):
    p = work / "planted" / f"{name}__{TT}.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def around(corner, entry, meas, k):
    """Text of the committed file with `entry` moved to k x the deck's value at POINT."""
    path = committed(corner)
    lib = [v for e, _, v, _ in rows(path, meas) if e == entry]
    assert len(lib) == 1, entry
    d = deck_value(meas, entry)
    return scale(path.read_text(), entry, k * d / lib[0])


# -- tests ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_plain_decks(deck, corner):
    meas = deck[corner]
    u = units(lp.read(committed(corner)))
    print(f"\nplain bench vs {committed(corner).name} at slew {POINT[0]} ns, load "
          f"{POINT[1]} pF (Liberty units: ns, pF, pJ, nW)\n"
          f"{'entry':17s} {'Liberty':>12s} {'deck':>12s} Liberty/deck")
    for e, w, v, d in rows(committed(corner), meas):
        n = kind_unit(e, u)
        print(f"{e:17s} {v / n:12.6f} {d / n:12.6f} {v / d:.4f}")
    print(f"timing_sense seen by the decks: {pb.sense(meas)}")
    assert misses(committed(corner), corner, meas) == []


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("k", (2.0, 0.5))
def test_scaled_entry_fails(deck, work, entry, k):
    text = scale(committed(TT).read_text(), entry, k)
    bad = misses(planted(work, f"x{k}_{entry}", text), TT, deck[TT])
    assert kinds(bad) == [entry]


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("k,fails", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)])
def test_just_past_the_limit(deck, work, entry, k, fails):
    text = around(TT, entry, deck[TT], k)
    bad = misses(planted(work, f"at{k}_{entry}", text), TT, deck[TT])
    assert kinds(bad) == ([entry] if fails else [])


@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"),
                                 ("rise_transition", "fall_transition")])
def test_rise_and_fall_swapped_fail(deck, work, a, b):
    text = plant.swap_tables(committed(TT).read_text(), a, b)
    bad = misses(planted(work, f"swap_{a}", text), TT, deck[TT])
    assert kinds(bad) == sorted([a, b])


def test_timing_sense_flipped_fails(deck, work):
    text = committed(TT).read_text().replace('timing_sense : "negative_unate"',
                                             'timing_sense : "positive_unate"')
    bad = misses(planted(work, "sense", text), TT, deck[TT])
    assert kinds(bad) == ["timing_sense"]


def test_related_pin_wrong_fails(deck, work):
    text = committed(TT).read_text().replace(f'related_pin : "{pb.PIN}"', 'related_pin : "B"')
    bad = misses(planted(work, "related", text), TT, deck[TT])
    assert kinds(bad) == ["related_pin"]


def test_ss_table_in_tt_file_fails(deck, work):
    text = plant.copy_table(committed(TT).read_text(), committed(SS).read_text(), "cell_fall")
    bad = misses(planted(work, "ss_in_tt", text), TT, deck[TT])
    assert kinds(bad) == ["cell_fall"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("attr", ["nom_temperature", "temperature", "nom_voltage", "voltage"])
def test_wrong_header_corner_fails(deck, work, corner, attr):
    """A header 1 C or 10 mV off spec.yaml, or stating another corner's figure, fails."""
    c = spec.corners()[corner]
    key = "temp" if attr.endswith("temperature") else "vdd"
    near = c[key] + (1.0 if key == "temp" else 0.01)
    other = next(o[key] for o in spec.corners().values() if o[key] != c[key])
    for wrong in (near, other):
        text = plant.set_attr(committed(corner).read_text(), attr, f"{wrong:.10f}")
        p = work / "planted" / f"{attr}_{wrong}" / committed(corner).name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        bad = misses(p, corner, deck[corner])
        fact = {"temperature": "operating_conditions", "voltage": "operating_conditions"}
        assert [b[:2] for b in bad] == [("header", fact.get(attr, attr))]
