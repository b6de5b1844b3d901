"""What the library actually uses, compared with spec.yaml: every committed Liberty header,
the block's SDC, the STA derates, the OpenRCX rules per corner, the row and its LEF SITE,
and the flip-flop function check's margin point (spec.yaml flop.margin).

Each reader takes a path (or a module-like object), so a planted copy is read the same way;
each check returns its mismatches, and every planted copy just past the spec must give one.
"""
import dataclasses
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

import libheader

from egret import cells as lib
from egret import kit, spec
from egret.char import seqfollow as sf
from egret.signoff import block
from egret.tech import row

CORNERS = list(spec.corners())
LOGIC = next(c for c in lib.CELLS if c.inputs)      # a cell with input pins
STA = block.SRC / "sta.tcl"
RC = block.SRC / "rc.tcl"


def diff(got, want):
    """['key: got != want', ...] over the union of both dicts' keys."""
    return [f"{k}: {got.get(k)!r} != {want.get(k)!r}"
            for k in sorted(set(got) | set(want), key=str) if got.get(k) != want.get(k)]


def tcl_lines(path):
    """Commands of a Tcl/SDC file, comments and blank lines dropped, spaces collapsed."""
    text = Path(path).read_text().replace("\\\n", " ")
    lines = (re.sub(r"#.*", "", x).split() for x in text.splitlines())
    return [" ".join(x) for x in lines if x]


def plant_text(src, dst, pattern, change):
    """A copy of `src` whose first match of `pattern` has group 2 replaced by change(group 2)."""
    text, n = re.subn(pattern, lambda m: f"{m.group(1)}{change(m.group(2))}",
                      Path(src).read_text(), count=1)
    assert n == 1, pattern
    Path(dst).write_text(text)
    return dst


# --- Liberty headers ------------------------------------------------------------------

def liberty_path(cell, corner):
    return cell.dir / f"{cell.name}__{corner}.lib"


def liberty_problems(path, cell, corner):
    return diff(libheader.read(path), libheader.want(cell, corner))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", lib.CELLS, ids=lambda c: c.name)
def test_committed_liberty_header_matches_spec(cell, corner):
    path = liberty_path(cell, corner)
    assert path.is_file(), f"{path.relative_to(lib.ROOT)} is not committed"
    assert not liberty_problems(path, cell, corner)


def corner_name(model, vdd, temp):
    """hd's corner names: model, temperature in 3 characters (n for minus: 025, n40) C,
    volts v hundredths."""
    t = f"n{-round(temp):02d}" if temp < 0 else f"{round(temp):03d}"
    return f"{model}_{t}C_{int(vdd)}v{round(vdd * 100) % 100:02d}"


def stray(paths):
    """Liberty files that are no (cell, spec corner) pair's."""
    names = {liberty_path(c, k) for c in lib.CELLS for k in CORNERS}
    return [p for p in paths if p not in names]


def test_no_committed_liberty_outside_the_spec_corners():
    assert not stray(sorted(lib.ROOT.glob("cells/*/*.lib")))


def test_planted_stray_liberty_is_caught():
    """An ss file at 25 C named as such, beside the committed ones."""
    c = spec.corners()[CORNERS[1]]
    extra = liberty_path(LOGIC, corner_name(c["model"], c["vdd"], 25.0))
    assert stray(sorted(lib.ROOT.glob("cells/*/*.lib")) + [extra]) == [extra]


def test_corner_names_say_their_values():
    for name, c in spec.corners().items():
        assert corner_name(c["model"], c["vdd"], c["temp"]) == name


def test_planted_corner_value_breaks_its_name():
    """A spec copy with ss at 25 C no longer matches its name ss_100C_1v60."""
    c = spec.corners()[CORNERS[1]]
    assert corner_name(c["model"], c["vdd"], 25.0) != CORNERS[1]
    assert corner_name(c["model"], round(c["vdd"] + 0.01, 2), c["temp"]) != CORNERS[1]


# Each plant edits the committed file of LOGIC at CORNERS[1] one step past the spec.
NUM = r"[-\d.]+"


def step(d):
    return lambda v: f"{float(v) + d:.4f}"


LIB_PLANTS = {
    "nom_temperature 25": (rf"(nom_temperature : )({NUM})", lambda v: "25.0"),
    "nom_temperature +0.01": (rf"(nom_temperature : )({NUM})", step(0.01)),
    "nom_voltage +0.01": (rf"(nom_voltage : )({NUM})", step(0.01)),
    "operating voltage -0.01": (rf"(\n\s+voltage : )({NUM})", step(-0.01)),
    "operating temperature -0.01": (rf"(\n\s+temperature : )({NUM})", step(-0.01)),
    "operating_conditions name": (r'(operating_conditions \(")([^"]+)', lambda v: CORNERS[0]),
    "default_operating_conditions": (r'(default_operating_conditions : ")([^"]+)', lambda v: CORNERS[0]),
    "voltage_map VPWR -0.01": (rf'(voltage_map\("VPWR", )({NUM})', step(-0.01)),
    "voltage_map VPB +0.01": (rf'(voltage_map\("VPB", )({NUM})', step(0.01)),
    "voltage_map VGND +0.01": (rf'(voltage_map\("VGND", )({NUM})', step(0.01)),
    "voltage_map VNB -0.01": (rf'(voltage_map\("VNB", )({NUM})', step(-0.01)),
    "default_max_transition +0.01": (rf"(default_max_transition : )({NUM})", step(0.01)),
    "input max_transition -0.01": (rf"(\n\s+max_transition : )({NUM})", step(-0.01)),
    "input max_transition dropped": (rf"()(\n\s+max_transition : {NUM};)", lambda v: ""),
    "library name": (r'(library \("[^"]+__)([^"]+)', lambda v: CORNERS[0]),
}


@pytest.mark.parametrize("plant", LIB_PLANTS)
def test_planted_liberty_header_is_caught(work, plant):
    src = liberty_path(LOGIC, CORNERS[1])
    bad = plant_text(src, work / src.name, *LIB_PLANTS[plant])
    assert liberty_problems(bad, LOGIC, CORNERS[1])


def test_planted_liberty_under_another_corners_name_is_caught(work):
    """The CORNERS[1] file committed under CORNERS[0]'s name."""
    bad = work / liberty_path(LOGIC, CORNERS[0]).name
    shutil.copy(liberty_path(LOGIC, CORNERS[1]), bad)
    assert liberty_problems(bad, LOGIC, CORNERS[0])


def test_liberty_compared_by_value_not_text(work):
    """Just inside: the same numbers with fewer digits still match."""
    src = liberty_path(LOGIC, CORNERS[1])
    same = work / "digits" / src.name
    same.parent.mkdir(exist_ok=True)
    same.write_text(re.sub(r"(\d\.\d*?)0+\b", r"\g<1>0", src.read_text()))
    assert same.read_text() != src.read_text()
    assert not liberty_problems(same, LOGIC, CORNERS[1])


# --- the flip-flop function check's margin point ----------------------------------------

MARGIN_KEYS = ("name", "model", "vdd", "temp")


def margin_deck(corner):
    """The lines of the function check's deck (egret.char.seqfollow) at `corner`, for the
    first flip-flop's hand CDL: what tests/test_35 runs at sf.margin()."""
    flop = next(c for c in lib.CELLS if c.sequential)
    return sf.deck(flop, flop.path(".cdl"), corner, sf.plan(flop))


def margin_read(lines):
    """{name, model, vdd, temp} a function-check deck runs at: its title's corner, the
    models' section, the supply source and .temp."""
    out = {"name": lines[0].split()[-1]}
    for w in (x.split() for x in lines):
        if w[:1] == [".lib"]:
            out["model"] = w[-1]
        elif w[:1] == [".temp"]:
            out["temp"] = float(w[1])
        elif w[:3] == ["Vpwr", "vpwr", "0"]:
            out["vdd"] = float(w[3])
    return out


def margin_want():
    m = spec.load()["flop"]["margin"]
    return {k: float(m[k]) if k in ("vdd", "temp") else m[k] for k in MARGIN_KEYS}


def margin_problems(lines):
    return diff(margin_read(lines), margin_want())


def margin_place(m):
    """Where the margin stands against the corners: not a characterized corner, a corner's
    model, below every supply that model is characterized at."""
    vdds = [float(c["vdd"]) for c in spec.corners().values() if c["model"] == m["model"]]
    out = [f"{m['name']} is a characterized corner"] if m["name"] in spec.corners() else []
    out += [] if vdds else [f"model {m['model']} is no corner's"]
    return out + [f"vdd {m['vdd']} not below {v}" for v in vdds if not m["vdd"] < v]


def test_margin_deck_matches_spec():
    assert not margin_problems(margin_deck(sf.margin()))


def test_margin_name_says_its_values():
    m = margin_want()
    assert corner_name(m["model"], m["vdd"], m["temp"]) == m["name"]
    assert not margin_place(m)


MARGIN_PLANTS = {"vdd +0.01": ("vdd", lambda v: round(v + 0.01, 2)),
                 "temp 25": ("temp", lambda v: 25.0),
                 "model tt": ("model", lambda v: "tt"),
                 "name of a corner": ("name", lambda v: CORNERS[1])}


@pytest.mark.parametrize("plant", MARGIN_PLANTS)
def test_planted_margin_deck_is_caught(plant):
    """The deck at a Corner one step off spec.yaml's margin."""
    key, change = MARGIN_PLANTS[plant]
    bad = dataclasses.replace(sf.margin(), **{key: change(getattr(sf.margin(), key))})
    assert margin_problems(margin_deck(bad))


@pytest.mark.parametrize("key,value", [("temp", -39.0), ("vdd", 1.45)])
def test_planted_margin_value_breaks_its_name(key, value):
    m = {**margin_want(), key: value}
    assert corner_name(m["model"], m["vdd"], m["temp"]) != m["name"]


# the lowest supply the margin's model is characterized at
LOW = min(float(c["vdd"]) for c in spec.corners().values()
          if c["model"] == spec.load()["flop"]["margin"]["model"])


@pytest.mark.parametrize("key,value,ok", [("vdd", round(LOW - 0.01, 2), True), ("vdd", LOW, False),
                                          ("name", CORNERS[1], False), ("model", "xx", False)])
def test_planted_margin_place(key, value, ok):
    """Just inside: 10 mV under the lowest supply of the margin's model; past it: that
    supply itself, a corner's name, a model no corner uses."""
    m = {**margin_want(), key: value}
    assert (margin_place(m) == []) == ok


# --- the block's SDC ------------------------------------------------------------------

SDC_FORMS = {
    "clock": r"create_clock -name (?P<name>\S+) -period (?P<v>\S+)",
    "input_delay": r"set_input_delay (?P<v>\S+) -clock (?P<clock>\S+) \[all_inputs\]",
    "output_delay": r"set_output_delay (?P<v>\S+) -clock (?P<clock>\S+) \[all_outputs\]",
    "input_transition": r"set_input_transition (?P<v>\S+) \[all_inputs\]",
    "load": r"set_load (?P<v>\S+) \[all_outputs\]",
}


def sdc_read(path):
    """The SDC in spec.yaml `block` form; a line of no known form, or a repeat, is kept
    under its own text, and a delay on another clock under that clock."""
    out = {}
    for line in tcl_lines(path):
        key, m = next(((k, re.fullmatch(f, line)) for k, f in SDC_FORMS.items()
                       if re.fullmatch(f, line)), (line, None))
        if not m or key in out:
            out[line] = "?"
            continue
        g = m.groupdict()
        out[key] = {"name": g["name"], "period": float(g["v"])} if key == "clock" else float(g["v"])
        if g.get("clock") not in (None, spec.load()["block"]["clock"]["name"]):
            out[key] = (out[key], g["clock"])
    return out


def sdc_problems(path):
    return diff(sdc_read(path), spec.load()["block"])


def test_block_sdc_matches_spec():
    assert not sdc_problems(block.SDC)


SDC_PLANTS = {
    "period +0.01": (r"(-period )(\S+)", lambda v: round(float(v) + 0.01, 6)),
    "period -0.01": (r"(-period )(\S+)", lambda v: round(float(v) - 0.01, 6)),
    "clock name": (r"(-name )(\S+)", lambda v: v + "2"),
    "input_delay +0.01": (r"(set_input_delay )(\S+)", lambda v: round(float(v) + 0.01, 6)),
    "output_delay -0.01": (r"(set_output_delay )(\S+)", lambda v: round(float(v) - 0.01, 6)),
    "output_delay on another clock": (r"(set_output_delay \S+ -clock )(\S+)", lambda v: v + "2"),
    "input_transition +0.001": (r"(set_input_transition )(\S+)", lambda v: round(float(v) + 0.001, 6)),
    "load -0.0001": (r"(set_load )(\S+)", lambda v: round(float(v) - 0.0001, 6)),
    "load on inputs": (r"(set_load \S+ )(\S+)", lambda v: "[all_inputs]"),
    "min output delay added": (r"(\n)()$", lambda v: "set_output_delay -min 0 -clock vclk [all_outputs]\n"),
    "load dropped": (r"()(set_load [^\n]*)", lambda v: "#"),
}


@pytest.mark.parametrize("plant", SDC_PLANTS)
def test_planted_sdc_is_caught(work, plant):
    bad = plant_text(block.SDC, work / "planted.sdc", *SDC_PLANTS[plant])
    assert sdc_problems(bad)


def test_sdc_compared_by_value_not_text(work):
    """Just inside: period written 5.000 instead of 5.0 is the same promise."""
    same = plant_text(block.SDC, work / "same.sdc", r"(-period )(\S+)", lambda v: f"{float(v):.3f}")
    assert same.read_text() != block.SDC.read_text()
    assert not sdc_problems(same)


# --- derates and RC rules of the block's STA ------------------------------------------

def derates_read(path):
    """{late: x, early: y} from `set_timing_derate -late|-early x`; any other derate form
    (restricted to cells, nets, rise, objects ...) under its own text."""
    out = {}
    for line in tcl_lines(path):
        if not line.startswith("set_timing_derate"):
            continue
        m = re.fullmatch(r"set_timing_derate -(late|early) (\S+)", line)
        if m and m.group(1) not in out:
            out[m.group(1)] = float(m.group(2))
        else:
            out[line] = "?"
    return out


def derate_problems(path):
    return diff(derates_read(path), spec.load()["derates"])


def test_sta_derates_match_spec():
    assert not derate_problems(STA)


DERATE_PLANTS = {
    "late 1.05 -> 1.06": (r"(-late )(\S+)", lambda v: round(float(v) + 0.01, 4)),
    "early -0.01": (r"(-early )(\S+)", lambda v: round(float(v) - 0.01, 4)),
    "late on cells only": (r"(-late)()", lambda v: " -cell_delay"),
    "early dropped": (r"()(set_timing_derate -early)", lambda v: "#"),
}


@pytest.mark.parametrize("plant", DERATE_PLANTS)
def test_planted_derate_is_caught(work, plant):
    bad = plant_text(STA, work / "sta.tcl", *DERATE_PLANTS[plant])
    assert derate_problems(bad)


def rc_read(path):
    """{corner: kit-relative OpenRCX rules} from rc.tcl's `set rcx {corner rules ...}`."""
    m = re.search(r"^set rcx \{(.*?)\}", Path(path).read_text(), re.M | re.S)
    words = m.group(1).split()
    return dict(zip(words[::2], words[1::2]))


def rc_problems(path):
    """Pairing against spec.yaml; each rules file a *.calibre file of the kit."""
    want = {c: spec.load()["rc"][v["rc"]] for c, v in spec.corners().items()}
    got = rc_read(path)
    bad = [f"{c}: {p} not a .calibre file of the kit" for c, p in got.items()
           if not (p.endswith(".calibre") and (kit.root() / p).is_file())]
    return diff(got, want) + bad


def test_rc_rules_per_corner_match_spec():
    assert not rc_problems(RC)


def test_spec_rc_rules_are_kit_calibre_files():
    for rc, p in spec.load()["rc"].items():
        assert p.endswith(".calibre") and (kit.root() / p).is_file(), rc


def swap(a, b):
    return lambda text: text.replace(a, "@").replace(b, a).replace("@", b)


RC_PLANTS = {
    "ss with min": swap(spec.load()["rc"]["max"], spec.load()["rc"]["min"]),
    "tt with max": swap(spec.load()["rc"]["nom"], spec.load()["rc"]["max"]),
    "spef_extractor rules": lambda t: t.replace("nom.calibre", "nom.spef_extractor"),
    "a corner dropped": lambda t: re.sub(rf"\n\s*{CORNERS[-1]} \S+", "", t),
}


@pytest.mark.parametrize("plant", RC_PLANTS)
def test_planted_rc_pair_is_caught(work, plant):
    bad = work / "rc.tcl"
    bad.write_text(RC_PLANTS[plant](RC.read_text()))
    assert bad.read_text() != RC.read_text()
    assert rc_problems(bad)


# --- the row --------------------------------------------------------------------------

def nm(x):
    return round(x * 1000)


def row_read(r):
    """The row constants in spec.yaml `row` form, lengths in integer nm (the GDS unit)."""
    return {"height": nm(r.HEIGHT), "site": {"name": r.SITE_NAME, "width": nm(r.SITE_W)},
            "rail_width": nm(r.RAIL_W),
            "pin_grid": {"x": [nm(v) for v in r.GRID_X], "y": [nm(v) for v in r.GRID_Y]},
            "well_edge": nm(r.WELL_EDGE), "tap_pitch_sites": r.TAP_PITCH_SITES}


def row_want():
    s = spec.load()["row"]
    return {"height": nm(s["height"]),
            "site": {"name": s["site"]["name"], "width": nm(s["site"]["width"])},
            "rail_width": nm(s["rail_width"]),
            "pin_grid": {k: [nm(v) for v in s["pin_grid"][k]] for k in ("x", "y")},
            "well_edge": nm(s["well_edge"]), "tap_pitch_sites": s["tap_pitch_sites"]}


ROW_NAMES = ("HEIGHT", "SITE_W", "SITE_NAME", "RAIL_W", "GRID_X", "GRID_Y", "WELL_EDGE",
             "TAP_PITCH_SITES")


def row_copy(**change):
    return SimpleNamespace(**{**{k: getattr(row, k) for k in ROW_NAMES}, **change})


def test_row_matches_spec():
    assert not diff(row_read(row), row_want())


ROW_PLANTS = {     # one 5 nm manufacturing-grid step, one site, one name
    "HEIGHT": row.HEIGHT + 0.005, "SITE_W": row.SITE_W - 0.005, "SITE_NAME": "unithd",
    "RAIL_W": row.RAIL_W + 0.005, "GRID_X": (row.GRID_X[0] + 0.005, row.GRID_X[1]),
    "GRID_Y": (row.GRID_Y[0], row.GRID_Y[1] - 0.005), "WELL_EDGE": row.WELL_EDGE + 0.005,
    "TAP_PITCH_SITES": row.TAP_PITCH_SITES + 1,
}


@pytest.mark.parametrize("name", ROW_PLANTS)
def test_planted_row_is_caught(name):
    assert not diff(row_read(row_copy()), row_want())      # the copy itself matches
    assert diff(row_read(row_copy(**{name: ROW_PLANTS[name]})), row_want())


def split_problems(nfet_w, pfet_w):
    want = spec.load()["row"]["split"]
    return diff({"nfet_w": nm(nfet_w), "pfet_w": nm(pfet_w)},
                {k: nm(v) for k, v in want.items()})


def inv_widths():
    """(nfet, pfet) W of inv_1's hand CDL, which LVS proves the layout draws."""
    cdl = lib.BY_NAME["egret_sc__inv_1"].path(".cdl").read_text()
    w = dict(re.findall(r"^X\S+ .* sky130_fd_pr__(nfet|pfet)_01v8 W=([\d.]+)", cdl, re.M))
    return float(w["nfet"]), float(w["pfet"])


def test_row_split_matches_spec():
    """inv_1's devices and the row's split (row.SPLIT, which the generator draws)."""
    assert not split_problems(*inv_widths())
    assert not split_problems(row.SPLIT.nfet_w, row.SPLIT.pfet_w)


@pytest.mark.parametrize("dn,dp", [(0.005, 0), (0, -0.005)])
def test_planted_split_is_caught(dn, dp):
    n, p = inv_widths()
    assert split_problems(n + dn, p + dp)


# --- the LEF SITE ---------------------------------------------------------------------

def lef_read(path):
    """SITE definitions {name: (w, h)} and macros {name: (site, w, h)}, in nm."""
    text = Path(path).read_text()
    sites = {m[0]: (nm(float(m[1])), nm(float(m[2]))) for m in re.findall(
        r"^SITE (\S+)\n(?:.*\n)*?\s+SIZE (\S+) BY (\S+) ;\n(?:.*\n)*?END \1", text, re.M)}
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
        size = re.search(r"^\s+SIZE (\S+) BY (\S+) ;", body, re.M)
        site = re.search(r"^\s+SITE (\S+) ;", body, re.M)
        macros[name] = (site and site.group(1), nm(float(size.group(1))), nm(float(size.group(2))))
    return sites, macros


def lef_problems(path, need_site):
    """Every SITE is spec's; every macro stands on it, spec's height, whole sites wide."""
    s = spec.load()["row"]
    name, w, h = s["site"]["name"], nm(s["site"]["width"]), nm(s["height"])
    sites, macros = lef_read(path)
    out = [] if sites or not need_site else ["no SITE"]
    out += [f"SITE {k} {v}" for k, v in sites.items() if (k, v) != (name, (w, h))]
    out += [f"MACRO {k} {v}" for k, v in macros.items()
            if v[0] != name or v[2] != h or v[1] % w or lib.BY_NAME[k].sites != v[1] // w]
    return out + ([] if macros else ["no MACRO"])


@pytest.mark.parametrize("cell", lib.CELLS, ids=lambda c: c.name)
def test_committed_lef_on_spec_site(cell):
    assert not lef_problems(cell.path(".lef"), need_site=False)


def test_merged_lef_site_matches_spec(lib_dir):
    assert not lef_problems(lib_dir / "egret_sc.lef", need_site=True)


LEF_PLANTS = {
    "site height +0.005": (r"(?m)(^SITE \S+\n(?:.*\n)*?  SIZE \S+ BY )(\S+)", lambda v: f"{float(v) + 0.005:.3f}"),
    "site width -0.005": (r"(?m)(^SITE \S+\n(?:.*\n)*?  SIZE )(\S+)", lambda v: f"{float(v) - 0.005:.3f}"),
    "site name": (r"(?m)(^)(SITE \S+\n(?:.*\n)*?END \S+)", lambda v: v.replace(row.SITE_NAME, "unithd")),
    "macro on another site": (r"(  SITE )(\S+)", lambda v: "unithd"),
    "macro height +0.005": (r"(MACRO [^\n]*\n(?:.*\n)*?  SIZE \S+ BY )(\S+)", lambda v: f"{float(v) + 0.005:.3f}"),
    "macro width not whole sites": (r"(MACRO [^\n]*\n(?:.*\n)*?  SIZE )(\S+)", lambda v: f"{float(v) + 0.005:.3f}"),
}


@pytest.mark.parametrize("plant", LEF_PLANTS)
def test_planted_lef_site_is_caught(lib_dir, work, plant):
    bad = plant_text(lib_dir / "egret_sc.lef", work / "planted.lef", *LEF_PLANTS[plant])
    assert lef_problems(bad, need_site=True)
