"""Calibration of our characterizer on multi-arc and three-state cells: egret/char's
bench run on the kit's own hd mux2_1 and einvp_1 netlists (libs.ref/sky130_fd_sc_hd/
spice) against hd's own tt Liberty, as test_19b does for inv_1; and OpenSTA and Yosys
read the Liberty our writer makes of them.

Groups: every timing and internal_power group hd has is matched by ours of the same
related_pin, timing_type and timing_sense, and the same `when` where hd writes one; hd
writes none on mux2_1's S arcs and power, where ours carry their side state (the issue
asks for it), so an hd group without `when` stands for every group of ours of its pin,
type and sense.  No group of ours may be left unmatched.
Figures: every table hd has in a matched group (its scalar ones aside) within LIMIT of
ours at POINTS, every input pin's capacitances and the leakage per `when`; the header
states the corner.

POINTS per cell: hd's index points (3, 3) and (4, 4) of the cell's tables and, between
them, the block's SDC point.  Loads are external: hd's timing tables of a three-state
output are indexed by the total net capacitance, the output pin's own `capacitance`
included (its power tables sit at the same index less that capacitance, checked
below), so they are read at the load plus that capacitance.

UNMET: entries ours misses for a reason the kit's figures carry, one row of UNMET.md
per reason (ROWS); a test fails when a row and the measurement disagree.  The kit's
netlist and library are cut into the scratch folder only.
"""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

import kitcal
import libplant as plant
from egret import spec
from egret.cells import BY_NAME, ROOT
from egret.char import bench, corners as cc, liberty, libparse as lp, tables
from egret.char.logic import COMB, DISABLE, arcs, tristate_arcs

NAMES = ("mux2_1", "einvp_1")
CELLS = {n: replace(BY_NAME[f"egret_sc__{n}"], family="hd", name=BY_NAME[f"egret_sc__{n}"].hd_peer)
         for n in NAMES}
CORNER = cc.BY_NAME["tt_025C_1v80"]          # hd's tt_025C_1v80 library is this corner
SS = "ss_100C_1v60"
BLOCK = spec.load()["block"]
SDC = (BLOCK["input_transition"], BLOCK["load"])   # ns, pF
LIMIT = 0.20
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")

# Entries (cell, group label, entry) ours misses, per UNMET.md row; a label is the
# group's key joined by spaces (see label()).
NETLIST_ROW = "calibration (mux2_1, einvp_1): the kit's spice netlists"
DISABLE_ROW = "calibration (einvp_1): three_state_disable 0->Z delay"
LEAKAGE_ROW = "calibration (mux2_1, einvp_1): leakage"
MUX = {"timing A0 combinational positive_unate": ("cell_fall", "fall_transition"),
       "timing A1 combinational positive_unate": ("cell_fall", "fall_transition"),
       "timing S combinational positive_unate !A0&A1": ("cell_fall", "fall_transition"),
       "timing S combinational negative_unate A0&!A1": ("cell_fall", "cell_rise",
                                                        "fall_transition"),
       "power A0": ("fall_power", "rise_power"), "power A1": ("fall_power", "rise_power"),
       "power S !A0&A1": ("fall_power", "rise_power"), "power S A0&!A1": ("fall_power",),
       "pin A0": CAPS, "pin A1": CAPS, "pin S": CAPS}
EINV = {"power A": ("fall_power",), "power TE !A": ("fall_power",),
        "power TE A": ("fall_power", "rise_power"),
        "timing TE three_state_enable positive_unate": ("fall_transition",),
        "timing TE three_state_disable negative_unate": ("cell_fall",), "pin TE": CAPS}
ROWS = {
    NETLIST_ROW: {("mux2_1", g, e) for g, es in MUX.items() for e in es} |
                 {("einvp_1", g, e) for g, es in EINV.items() for e in es},
    DISABLE_ROW: {("einvp_1", "timing TE three_state_disable negative_unate", "cell_rise")},
    LEAKAGE_ROW: {("mux2_1", f"leakage {w}", "value") for w in
                  ("A0&A1&S", "A0&A1&!S", "A0&!A1&S", "A0&!A1&!S", "!A0&A1&S", "!A0&A1&!S",
                   "!A0&!A1&S", "!A0&!A1&!S")} |
                 {("einvp_1", f"leakage {w}", "value")
                  for w in ("A&TE", "A&!TE", "!A&TE", "!A&!TE")},
}


def label(key):
    return " ".join(x for x in key if x)


def points(path, cell):
    s, c = kitcal.index_of(path, cell.name, cell.outputs[0])
    return ((s[2], c[2]), SDC, (s[3], c[3]))


@pytest.fixture(scope="module", params=NAMES)
def hd(request, work):
    """(short name, cell, kit netlist, {corner: kit Liberty copy}, POINTS, scratch)."""
    cell = CELLS[request.param]
    d = work / request.param
    d.mkdir(parents=True, exist_ok=True)
    libs = {c: kitcal.cut_lib(cell.name, c, d) for c in (CORNER.name, SS)}
    return (request.param, cell, kitcal.cut_spice(cell.name, d), libs,
            points(libs[CORNER.name], cell), d)


def our_key(g):
    """('timing', pin, type, sense, when) or ('power', pin, when) of one of our groups."""
    if isinstance(g, tables.PowerData):
        return ("power", g.pin, g.when)
    a = g.arc
    return ("timing", a.pin, a.kind, a.sense, a.when if a.kind == COMB else "")


@pytest.fixture(scope="module")
def ours(hd):
    """{group key: {entry: {point: figure}}} of egret/char's bench on the kit netlist at
    the cell's POINTS, pin capacitances keyed ('pin', pin) and leakage ('leakage', when)."""
    _, cell, spice, _, pts, d = hd
    vecs = tables.vectors(cell, list(pts))
    res = bench.simulate(cell, spice, cell.name, CORNER, vecs, d / "run")
    data = tables.groups(cell, CORNER, res, vecs, list(pts))
    figs = {our_key(g): g.tables for g in data.arcs + data.power}
    for p, (r, f) in data.caps.items():
        figs[("pin", p)] = {e: {None: x} for e, x in zip(CAPS, (r, f, (r + f) / 2))}
    for w, x in data.leakage:
        figs[("leakage", w)] = {"value": {None: x}}
    return figs


def load_shift(pin):
    """pF: how far hd's timing load index of output `pin` (a parsed group) sits above its
    power load index: the pin's own capacitance, or 0."""
    timing = next(t for g in pin.find("timing") for t in g.groups if t.args[:1] != ["scalar"])
    power = lp.table(pin.find("internal_power")[0].groups[0])
    return lp.table(timing).index_2[0] - power.index_2[0]


def out_pin(path, cell, out):
    return lp.cell(lp.read(path), cell.name).one("pin", out)


def kit_groups(lib, cell, pts):
    """[(group key, {entry: {point: figure}}, (out, kind, n))] of the kit's Liberty copy
    in file order, n counting the pin's groups of that kind; then the input pins'
    capacitances and the leakage per `when`, as `ours` keys them."""
    c = lp.cell(lib, cell.name)
    out = []
    for o in cell.outputs:
        pin = c.one("pin", o)
        shift = load_shift(pin)
        seen = {}
        for g in pin.groups:
            if g.kind == "timing":
                key = ("timing", g.attrs["related_pin"], g.attrs["timing_type"],
                       g.attrs["timing_sense"], g.attrs.get("when", ""))
                dl = shift
            elif g.kind == "internal_power":
                key, dl = ("power", g.attrs["related_pin"], g.attrs.get("when", "")), 0.0
            else:
                continue
            n = seen[g.kind] = seen.get(g.kind, -1) + 1
            tabs = {t.kind: {p: lp.table(t).at(p[0], p[1] + dl) for p in pts}
                    for t in g.groups if t.args[:1] != ["scalar"]}
            out.append((key, tabs, (o, g.kind, n)))
    for p in cell.inputs:
        pg = c.one("pin", p)
        out.append((("pin", p), {e: {None: float(pg.attrs[e])} for e in CAPS}, None))
    for g in c.find("leakage_power"):
        out.append((("leakage", g.attrs["when"]), {"value": {None: float(g.attrs["value"])}},
                    None))
    return out


def matches(hk, ok):
    return hk[0] == ok[0] and hk[1:-1] == ok[1:-1] and hk[-1] in ("", ok[-1])


def rows(figs, kit):
    """[(kit key, our key, entry, point, ours, kit)] of every compared figure."""
    out = []
    for hk, tabs, _ in kit:
        for ok in (k for k in figs if matches(hk, k)):
            out += [(hk, ok, e, p, figs[ok].get(e, {}).get(p), k)
                    for e, by_point in tabs.items() for p, k in by_point.items()]
    return out


def misses(figs, path, cell, pts):
    """Every disagreement of our characterizer with the kit's Liberty copy `path`."""
    lib = lp.read(path)
    kit = kit_groups(lib, cell, pts)
    bad = [("no group of ours", hk) for hk, _, _ in kit if not any(matches(hk, k) for k in figs)]
    bad += [("no group of hd", ok) for ok in figs if not any(matches(hk, ok) for hk, _, _ in kit)]
    for hk, ok, e, p, o, k in rows(figs, kit):
        if o is None or abs(o - k) > LIMIT * abs(k):
            bad.append((hk, ok, e, p))
    return bad + kitcal.header_misses(lib, CORNER)


def unmet(name, bad):
    """The misses of `bad` some UNMET row declares, as (cell, label, entry)."""
    declared = set().union(*ROWS.values())
    return {(name, label(b[1]), b[2]) for b in bad if len(b) == 4} & declared


def open_misses(name, bad):
    """The misses no UNMET row declares."""
    declared = set().union(*ROWS.values())
    return [b for b in bad if len(b) != 4 or (name, label(b[1]), b[2]) not in declared]


@pytest.fixture(scope="module")
def base(ours, hd):
    name, cell, _, libs, pts, _ = hd
    return misses(ours, libs[CORNER.name], cell, pts)


def test_calibration_table(ours, hd, base):
    name, cell, _, libs, pts, _ = hd
    print(f"\nour characterizer on the kit's {cell.name} netlist vs "
          f"{kitcal.kit_lib(CORNER.name).name} (ns, pF, pJ, nW)")
    for hk, ok, e, p, o, k in rows(ours, kit_groups(lp.read(libs[CORNER.name]), cell, pts)):
        at = f"{p[0]:g}, {p[1]:g}" if p else "-"
        mark = " UNMET" if any((name, label(ok), e) in r for r in ROWS.values()) else ""
        print(f"{label(ok):45s} {e:17s} {at:>20s} {o:10.5f} {k:10.5f} {o / k:7.3f}{mark}")
    assert open_misses(name, base) == []


def test_points_are_where_stated(hd):
    """POINTS (3,3) and (4,4) sit on every table's grid, the SDC point on none; a timing
    table's load index is its power index plus the pin's capacitance."""
    _, cell, _, libs, pts, _ = hd
    assert load_shift_misses(libs[CORNER.name], cell) == []
    for hk, _, where in kit_groups(lp.read(libs[CORNER.name]), cell, pts):
        if where:
            g = group(libs[CORNER.name], cell, where)
            dl = shift(libs[CORNER.name], cell, hk, where)
            for t in (lp.table(t) for t in g.groups if t.args[:1] != ["scalar"]):
                on = [None not in (kitcal.on_grid(t.index_1, s), kitcal.on_grid(t.index_2, c + dl))
                      for s, c in pts]
                assert on == [True, False, True], hk


def group(path, cell, where):
    out, kind, n = where
    return out_pin(path, cell, out).find(kind)[n]


def shift(path, cell, hk, where):
    """pF added to a load to read the kit's group `hk` at `where`: timing tables only."""
    return load_shift(out_pin(path, cell, where[0])) if hk[0] == "timing" else 0.0


SHIFT_REL = 1e-3    # hd writes the pin capacitance to 4 digits: 0.0019260 for a 0.0019256 shift


def load_shift_misses(path, cell):
    """Outputs whose timing load index is not its power index plus one shift, or whose
    shift is not the pin's capacitance (within SHIFT_REL of it)."""
    bad = []
    for o in cell.outputs:
        pin = out_pin(path, cell, o)
        cap, dl = float(pin.attrs.get("capacitance", 0)), load_shift(pin)
        power = lp.table(pin.find("internal_power")[0].groups[0]).index_2
        idx = [next(lp.table(t) for t in g.groups if t.args[:1] != ["scalar"]).index_2
               for g in pin.find("timing")]
        if (any(abs(a - (b + dl)) > 1e-5 * a for i in idx for a, b in zip(i, power))
                or abs(dl - cap) > SHIFT_REL * cap):
            bad.append(o)
    return bad


@pytest.mark.parametrize("k,ok", [(1.0011, False), (0.9989, False), (1.0009, True),
                                  (0.9991, True)])
def test_wrong_pin_capacitance_breaks_the_load_shift(hd, k, ok):
    """The output pin's capacitance moved just past SHIFT_REL of the shift fails (mux2_1
    has none: one of 0.0001 pF added fails); just inside passes."""
    _, cell, _, libs, _, d = hd
    text, out = libs[CORNER.name].read_text(), cell.outputs[0]
    span = kitcal.pin_span(text, out)
    dl = load_shift(out_pin(libs[CORNER.name], cell, out))
    if dl:
        text = kitcal.in_group(text, span, lambda x: re.sub(
            r"(\n\s*)capacitance : [0-9.]+;", rf"\g<1>capacitance : {dl * k:.10f};", x, count=1))
    elif not ok:
        text = kitcal.in_group(text, span, lambda x: x.replace(
            'direction : "output";', 'capacitance : 0.0001000000; direction : "output";', 1))
    got = load_shift_misses(kitcal.planted(d, f"shift_{k}", text), cell)
    assert got == ([] if ok else [out])


# --- planted faults just past each limit ------------------------------------------------

def plant_scalar(text, hk, e, want):
    """`text` with a pin's capacitance `e` or a leakage value (hk) set to `want`."""
    if hk[0] == "leakage":
        s, t = plant.scalar_span(text, f"leakage[{hk[1]}]")
        return text[:s] + f"{want:.10g}" + text[t:]
    return kitcal.in_group(text, kitcal.pin_span(text, hk[1]), lambda x: re.sub(
        rf"\b{e} : [-0-9.eE+]+;", f"{e} : {want:.10g};", x, count=1))


def plant_figure(figs, hd, hk, ok, e, p, k):
    """(kit copy with figure (hk, e, p) set so that ours / kit = k, whether one value
    moved): a grid point or a scalar moves one value, the SDC point the whole table."""
    _, cell, _, libs, pts, d = hd
    path = libs[CORNER.name]
    text, want = path.read_text(), figs[ok][e][p] / k
    name = f"{label(ok)}_{e}_{p}_{k}"
    where = next(w for key, _, w in kit_groups(lp.read(path), cell, pts) if key == hk)
    if where is None:
        return kitcal.planted(d, name, plant_scalar(text, hk, e, want)), True
    tab = lp.table(group(path, cell, where).one(e))
    dl = shift(path, cell, hk, where)
    i, j = kitcal.on_grid(tab.index_1, p[0]), kitcal.on_grid(tab.index_2, p[1] + dl)
    alone = None not in (i, j)
    f = want / tab.at(p[0], p[1] + dl)
    edit = ((lambda x: plant.set_value(x, e, i, j, want)) if alone
            else (lambda x: plant.scale_table(x, e, f)))
    text = kitcal.in_group(text, kitcal.group_span(text, *where), edit)
    return kitcal.planted(d, name, text), alone


def others(bad, hk, e):
    return sorted((b for b in bad if not (len(b) == 4 and b[0] == hk and b[2] == e)), key=str)


@pytest.mark.parametrize("k,fails", [(1.21, True), (0.79, True), (1.19, False), (0.81, False)])
def test_just_past_the_limit(ours, hd, base, k, fails):
    _, cell, _, libs, pts, _ = hd
    for hk, ok, e, p, _, _ in rows(ours, kit_groups(lp.read(libs[CORNER.name]), cell, pts)):
        path, alone = plant_figure(ours, hd, hk, ok, e, p, k)
        bad = misses(ours, path, cell, pts)
        assert alone == (p != SDC), (hk, e, p)
        assert ((hk, ok, e, p) in bad) == fails, (hk, ok, e, p)
        assert others(bad, hk, e) == others(base, hk, e), (hk, e, p)   # nothing else moved


def new_misses(ours, hd, base, name, text):
    _, cell, _, _, pts, d = hd
    return set(misses(ours, kitcal.planted(d, name, text), cell, pts)) - set(base)


def first(hd, kind):
    """(kit key, (out, kind, 0)) of the kit's first group of `kind`."""
    _, cell, _, libs, pts, _ = hd
    return next((hk, w) for hk, _, w in kit_groups(lp.read(libs[CORNER.name]), cell, pts)
                if w and w[1] == kind)


@pytest.mark.parametrize("kind,a,b", [("timing", "cell_rise", "cell_fall"),
                                      ("timing", "rise_transition", "fall_transition"),
                                      ("internal_power", "rise_power", "fall_power")])
def test_rise_and_fall_swapped_fail(ours, hd, base, kind, a, b):
    hk, where = first(hd, kind)
    text = hd[3][CORNER.name].read_text()
    text = kitcal.in_group(text, kitcal.group_span(text, *where),
                           lambda x: plant.swap_tables(x, a, b))
    new = new_misses(ours, hd, base, f"swap_{a}", text)
    assert new and {(r[0], r[2]) for r in new} <= {(hk, a), (hk, b)}, new


def test_ss_table_in_tt_file_fails(ours, hd, base):
    """A table of the ss library (the kit's slow corner) in the tt copy: the first timing
    entry ours meets at every point now misses."""
    name, cell, _, libs, pts, _ = hd
    hk, where = first(hd, "timing")
    e = next(e for e in tables.TIMING if not [b for b in base if len(b) == 4 and b[0] == hk
                                              and b[2] == e])
    tt, ss = (libs[c].read_text() for c in (CORNER.name, SS))
    src = ss[slice(*kitcal.group_span(ss, *where))]
    text = kitcal.in_group(tt, kitcal.group_span(tt, *where),
                           lambda x: plant.copy_table(x, src, e))
    new = new_misses(ours, hd, base, "ss_in_tt", text)
    assert new and {(r[0], r[2]) for r in new} == {(hk, e)}, new


# (name, cell, kind, n, pattern, replacement): each must leave a group unmatched
STRUCTURE = [
    ("sense", "mux2_1", "timing", 0, r'"positive_unate"', '"negative_unate"'),
    ("sense", "einvp_1", "timing", 0, r'"negative_unate"', '"positive_unate"'),
    ("timing_type", "mux2_1", "timing", 0, r'"combinational"', '"three_state_enable"'),
    ("timing_type", "einvp_1", "timing", 1, r'"three_state_enable"', '"combinational"'),
    ("related_pin", "mux2_1", "timing", 0, r'related_pin : "A0"', 'related_pin : "A1"'),
    ("related_pin", "einvp_1", "internal_power", 0, r'related_pin : "A"', 'related_pin : "TE"'),
    ("when", "einvp_1", "internal_power", 1, r'when : "!A"', 'when : "A"'),
    ("when", "mux2_1", "timing", 2, r'(timing_type : "combinational";)',
     r'\1 when : "A0&!A1";'),
]


def test_changed_group_attribute_fails(ours, hd, base):
    name, cell, _, libs, _, _ = hd
    edits = [e for e in STRUCTURE if e[1] == name]
    assert {e[0] for e in edits} == {"sense", "timing_type", "related_pin", "when"}
    for what, _, kind, n, pat, rep in edits:
        src = libs[CORNER.name].read_text()
        text = kitcal.in_group(src, kitcal.group_span(src, cell.outputs[0], kind, n),
                               lambda x: re.subn(pat, rep, x, count=1)[0])
        assert text != src, what
        new = new_misses(ours, hd, base, f"{what}_{n}", text)
        assert any(r[0] in ("no group of ours", "no group of hd") for r in new), (what, new)


@pytest.mark.parametrize("attr", ["nom_temperature", "temperature"])
def test_wrong_header_temperature_fails(ours, hd, base, attr):
    text = plant.set_attr(hd[3][CORNER.name].read_text(), attr, f"{CORNER.temp + 1:.10f}")
    assert new_misses(ours, hd, base, f"temp_{attr}", text) == {(attr, None)}


# --- UNMET.md -----------------------------------------------------------------------------

def row_stands(text, row, name, missed):
    """Row `row` of UNMET.md `text` agrees with the entries of cell `name` it declares
    and that miss: listed, every one misses; not listed, none does."""
    mine = {m for m in ROWS[row] if m[0] == name}
    return missed == mine if row in text else not missed


def ratios(ours, hd, keys):
    """{'label entry': [ours / kit per point]} of the entries `keys`, for the report."""
    _, cell, _, libs, pts, _ = hd
    out = {}
    for hk, ok, e, p, o, k in rows(ours, kit_groups(lp.read(libs[CORNER.name]), cell, pts)):
        if (hd[0], label(ok), e) in keys:
            out.setdefault(f"{label(ok)} {e}", []).append(round(o / k, 3))
    return out


@pytest.mark.parametrize("row", list(ROWS))
def test_unmet_row_stands(ours, hd, base, row):
    name = hd[0]
    missed = {m for m in unmet(name, base) if m in ROWS[row]}
    text = (ROOT / "UNMET.md").read_text()
    assert row_stands(text, row, name, missed), (row, ratios(ours, hd, ROWS[row]))


@pytest.mark.parametrize("row", list(ROWS))
def test_unmet_row_check_fails_when_stale(hd, row):
    """Planted: listed with one entry met, or missing while entries miss, both fail."""
    name = hd[0]
    mine = {m for m in ROWS[row] if m[0] == name}
    if not mine:
        assert row_stands("", row, name, set()) and not row_stands(row, row, name, {1})
        return
    assert row_stands(row, row, name, mine)
    assert not row_stands(row, row, name, set(sorted(mine)[1:]))
    assert not row_stands("", row, name, mine)
    assert row_stands("", row, name, set())


# --- OpenSTA and Yosys read what our writer makes of them ---------------------------------

@pytest.fixture(scope="module")
def written(work):
    """Our Liberty of both hd cells at tt (full tables), one file per cell and merged."""
    d = work / "written"
    d.mkdir(parents=True, exist_ok=True)

    def one(name):
        cell = CELLS[name]
        spice = kitcal.cut_spice(cell.name, d)
        res = bench.simulate(cell, spice, cell.name, CORNER, tables.vectors(cell), d / name)
        data = tables.collect(cell, CORNER, res)
        return liberty.logic(data), data

    with ThreadPoolExecutor(2) as ex:
        got = dict(zip(NAMES, ex.map(one, NAMES)))
    paths = {}
    for n, (g, _) in got.items():
        paths[n] = d / f"{CELLS[n].name}__{CORNER.name}.lib"
        paths[n].write_text(liberty.library(paths[n].stem, CORNER, [g]))
    paths["merged"] = d / f"hd_mux_einv__{CORNER.name}.lib"
    paths["merged"].write_text(liberty.library(paths["merged"].stem, CORNER,
                                               [g for g, _ in got.values()]))
    return paths, {n: data for n, (_, data) in got.items()}


DESIGN = """module d (input a0, a1, s, te, output y);
  wire x;
  {mux} u1 (.A0(a0), .A1(a1), .S(s), .X(x));
  {einv} u2 (.A(x), .TE(te), .Z(y));
endmodule
"""
# What OpenSTA must make of the arcs (report_edges), in its words.
EDGES = ["A0 -> X combinational", "A1 -> X combinational", "Condition: !A0*A1",
         "Condition: A0*!A1", "A -> Z combinational", "TE -> Z tristate enable",
         "^ -> Z1", "^ -> Z0", "TE -> Z tristate disable", "v -> 0Z", "v -> 1Z"]


def sta(libs, work):
    (work / "d.v").write_text(DESIGN.format(mux=CELLS["mux2_1"].name, einv=CELLS["einvp_1"].name))
    edges = "".join(f"report_edges -from u{u}/{p}\n" for u, p in
                    ((1, "A0"), (1, "A1"), (1, "S"), (2, "A"), (2, "TE")))
    (work / "sta.tcl").write_text("".join(f"read_liberty {p}\n" for p in libs) +
                                  f"read_verilog {work / 'd.v'}\nlink_design d\n" + edges)
    return subprocess.run(["sta", "-no_init", "-exit", str(work / "sta.tcl")],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def yosys(lib, lib_only):
    cmd = f"read_liberty {'-lib ' if lib_only else ''}{lib}"
    return subprocess.run(["yosys", "-p", cmd], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def read_misses(libs, work):
    """What OpenSTA and Yosys say against the Liberty files `libs` (a warning, an error,
    an arc OpenSTA does not see); [] when both read them cleanly."""
    s = sta(libs, work)
    out = s.stdout + s.stderr
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    bad += [f"sta: no '{e}'" for e in EDGES if e not in out]
    bad += ["sta exit"] if s.returncode else []
    for lib in libs:
        for only in (True, False):
            y = yosys(lib, only)
            bad += [ln for ln in (y.stdout + y.stderr).splitlines()
                    if re.search(r"warning|error", ln, re.I)]
            bad += ["yosys exit"] if y.returncode else []
    return bad


def test_sta_and_yosys_read_it(written, work):
    paths, _ = written
    assert read_misses([paths["mux2_1"], paths["einvp_1"]], work) == []
    assert read_misses([paths["merged"]], work) == []


# (name, cell, pattern, replacement): planted faults the readers must report
READER_FAULTS = [
    ("three_state_pin", "einvp_1", r'three_state : "!TE"', 'three_state : "!TX"'),
    ("three_state_syntax", "einvp_1", r'three_state : "!TE"', 'three_state : "!(TE"'),
    ("timing_type", "einvp_1", r'"three_state_enable"', '"three_state_enables"'),
    ("scalar_template", "einvp_1", r'\("scalar"\)', '("scalars")'),
    ("when_pin", "mux2_1", r'when : "!A0&A1"', 'when : "!A0&B1"'),
    ("truncated", "mux2_1", r"\}\s*$", ""),
]


@pytest.mark.parametrize("fault", READER_FAULTS, ids=[f[0] for f in READER_FAULTS])
def test_planted_reader_faults_are_reported(written, work, fault):
    name, cell, pat, rep = fault
    paths, _ = written
    text, n = re.subn(pat, rep, paths[cell].read_text(), count=1)
    assert n == 1
    bad = kitcal.planted(work, f"reader_{name}", text)
    other = paths["einvp_1" if cell == "mux2_1" else "mux2_1"]
    assert read_misses([bad, other], work) != []


def test_max_capacitance_rule(written, work):
    """Z's max_capacitance: spec.yaml's rule over the combinational and enable transition
    tables, the disable group's scalar zeros aside; planted one step off either way, the
    written figure fails."""
    paths, data = written
    d = data["einvp_1"]
    want = min(liberty.max_capacitance([a]) for a in d.arcs if a.arc.kind != DISABLE)
    assert liberty.max_capacitance(d.arcs) == want
    step = float(spec.load()["liberty"]["max_capacitance_step"])
    for value, ok in ((None, True), (want - step, False), (want + step, False)):
        lib = planted_cap(paths["einvp_1"], work, value) if value else paths["einvp_1"]
        got = float(lp.cell(lp.read(lib), CELLS["einvp_1"].name).one("pin", "Z")
                    .attrs["max_capacitance"])
        assert (abs(got - want) < step / 10) == ok, value


def planted_cap(path, work, value):
    text, n = re.subn(r"max_capacitance : [0-9.]+;", f"max_capacitance : {value:.10f};",
                      path.read_text(), count=1)
    assert n == 1
    return kitcal.planted(work, "max_capacitance", text)


# --- which arcs a cell gets ---------------------------------------------------------------

def _arcs(cell):
    return [(a.pin, a.kind, a.sense, a.when, a.sdf_cond, a.edge, dict(a.side))
            for a in arcs(cell) + tristate_arcs(cell)]


def test_arcs_of_the_two_cells():
    """mux2_1: A0, A1 one arc each; S one per sense, conditioned on its side state.
    einvp_1: A measured with TE = 1; TE enables (positive) and disables (negative),
    each measured once per output edge."""
    pos, neg = "positive_unate", "negative_unate"
    assert _arcs(CELLS["mux2_1"]) == [
        ("A0", COMB, pos, "", "", "", {"A1": 1, "S": 0}),
        ("A1", COMB, pos, "", "", "", {"A0": 1, "S": 1}),
        ("S", COMB, pos, "!A0&A1", "A0==1'b0 && A1==1'b1", "", {"A0": 0, "A1": 1}),
        ("S", COMB, neg, "A0&!A1", "A0==1'b1 && A1==1'b0", "", {"A0": 1, "A1": 0})]
    en, dis = "three_state_enable", DISABLE
    assert _arcs(CELLS["einvp_1"]) == [
        ("A", COMB, neg, "", "", "", {"TE": 1}),
        ("TE", en, pos, "!A", "", "rise", {"A": 0}), ("TE", en, pos, "A", "", "fall", {"A": 1}),
        ("TE", dis, neg, "A", "", "rise", {"A": 1}), ("TE", dis, neg, "!A", "", "fall", {"A": 0})]


def test_arcs_follow_the_rule_for_other_cells():
    """The rule for any cell: xor2's inputs are non-unate (two arcs each); an active-low
    enable (einvn) enables on its fall (negative_unate) and disables on its rise."""
    xor = replace(CELLS["mux2_1"], inputs=("A", "B"), function={"X": "A^B"})
    assert [(p, s, w) for p, _, s, w, *_ in _arcs(xor)] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    einvn = replace(CELLS["einvp_1"], inputs=("A", "TE_B"), three_state={"Z": "TE_B"})
    assert [(p, k, s, e) for p, k, s, _, _, e, _ in _arcs(einvn)][1:] == [
        ("TE_B", "three_state_enable", "negative_unate", "rise"),
        ("TE_B", "three_state_enable", "negative_unate", "fall"),
        ("TE_B", DISABLE, "positive_unate", "rise"), ("TE_B", DISABLE, "positive_unate", "fall")]
