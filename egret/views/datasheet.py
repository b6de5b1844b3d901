"""One-page Markdown datasheet per logic cell, beside its hd peer.

Every figure is read from a Liberty file (ours, and the kit's hd Liberty) and
interpolated at the stated slew and load; none is typed.  Rows: area, every input's
capacitance, then per timing group its delay and transition, per internal_power
group its energy, and the average leakage; columns ours, hd, ours / hd.

hd's group for one of ours: same related_pin and timing_type, then the same `when`;
hd states no `when` on some arcs (mux2 S), so failing that the same timing_sense.

A flip-flop's page (FLOP_NOTE states its energy sums): area, the transistors of the
netlist (our hand CDL, hd's kit spice), the clock load as egret.clockload counts it,
the input capacitances, CLK -> Q, setup, hold and minimum pulse widths (the figures of
its Verilog specify block), the internal energies of CLK, D and Q and the two energies
per cycle made of them, and the average leakage.  Under its title, the text of
cells/<family>/<cell>.about.md where that file exists (its topology, its sources).  Then
"Flip-flops side by side": one column per cell of SEQUENTIAL whose tt Liberty is in the
same folder (a line names any that is not), then their hd peers; each column read as the
cell's own page reads it, and the energies per cycle at 10% and 50% D activity
(ACTIVITY_NOTE).
"""
import functools
from pathlib import Path

from egret import clockload, kit
from egret.cells import CELLS, SEQUENTIAL
from egret.char import corners as cc, libparse as lp
from egret.tech import row
from egret.views import verilog
from egret.views.verilog import lib_file, view_load

HD_LIB = f"lib/sky130_fd_sc_hd__{cc.VIEW_CORNER}.lib"
HD_SPICE = "spice/sky130_fd_sc_hd.spice"
EDGES = {"three_state_enable": "z->1 / z->0", "three_state_disable": "0->z / 1->z"}


def at(g, kind, load):
    """Table `kind` of group g at the view point; a scalar table is its value."""
    t = g.one(kind)
    if "index_1" not in t.attrs:
        return lp.floats(t.attrs["values"][0])[0]
    return lp.table(t).at(cc.VIEW_SLEW, load)


def pair(g, a, b, load, k):
    return at(g, a, load) * k, at(g, b, load) * k


def name(g, out):
    """'S to X when !A0&A1', 'TE to Z enable', 'A to Y'."""
    a = g.attrs
    kind = a.get("timing_type", "combinational").replace("three_state_", "")
    s = f"{a['related_pin']} to {out}" + ("" if kind == "combinational" else f" {kind}")
    return s + (f" when {a['when']}" if "when" in a else "")


def timing_rows(g, out):
    """[(label, (table, table), unit)] of a timing group."""
    n, edges = name(g, out), EDGES.get(g.attrs.get("timing_type"), "rise / fall")
    return [(f"{n}: delay, {out} {edges} (ps)", ("cell_rise", "cell_fall"), 1e3),
            (f"{n}: {out} transition rise / fall (ps)", ("rise_transition", "fall_transition"), 1e3)]


def power_rows(g, out):
    return [(f"{name(g, out)}: internal energy, {out} rise / fall (fJ)",
             ("rise_power", "fall_power"), 1e3)]


def inputs(c, cell):
    out = {}
    for p in cell.inputs:
        a = c.one("pin", p).attrs
        out[f"{p} capacitance (fF)"] = float(a["capacitance"]) * 1e3
        out[f"{p} rise / fall capacitance (fF)"] = (float(a["rise_capacitance"]) * 1e3,
                                                    float(a["fall_capacitance"]) * 1e3)
    return out


def peer(g, groups):
    """hd's group in `groups` for our group g (module docstring), or None."""
    a = g.attrs
    same = [h for h in groups if h.attrs.get("related_pin") == a["related_pin"]
            and h.attrs.get("timing_type") == a.get("timing_type")]
    for key in ("when", "timing_sense"):
        if len(same) > 1:
            same = [h for h in same if h.attrs.get(key) == a.get(key)] or same
    return same[0] if len(same) == 1 else None


def figures(ours, theirs, cell):
    """[(label, ours, hd or None)] of every row."""
    c, h = lp.cell(ours, cell.name), lp.cell(theirs, cell.hd_peer)
    mine, hds = inputs(c, cell), inputs(h, cell)
    rows = [("Area (um^2)", float(c.attrs["area"]), float(h.attrs["area"]))]
    rows += [(k, v, hds[k]) for k, v in mine.items()]
    for o in cell.outputs:
        p, q = c.one("pin", o), h.one("pin", o)
        for kind, fn in (("timing", timing_rows), ("internal_power", power_rows)):
            for g in p.find(kind):
                hg = peer(g, q.find(kind))
                for label, (a, b), k in fn(g, o):
                    rows.append((label, pair(g, a, b, view_load(p), k),
                                 pair(hg, a, b, view_load(q), k) if hg else None))
    rows.append(("Leakage, average (pW)", float(c.attrs["cell_leakage_power"]) * 1e3,
                 float(h.attrs["cell_leakage_power"]) * 1e3))
    return rows


def thresholds(lib):
    a = lib.attrs
    return (f"delay {float(a['input_threshold_pct_rise']):g}%-{float(a['output_threshold_pct_rise']):g}%, "
            f"transition {float(a['slew_lower_threshold_pct_rise']):g}-"
            f"{float(a['slew_upper_threshold_pct_rise']):g}%")


def fmt(v):
    if v is None:
        return "-"
    if isinstance(v, int) or (isinstance(v, tuple) and all(isinstance(x, int) for x in v)):
        return " / ".join(str(x) for x in v) if isinstance(v, tuple) else str(v)
    return " / ".join(f"{x:.2f}" for x in v) if isinstance(v, tuple) else f"{v:.2f}"


def ratio(a, b):
    if b is None:
        return None
    if isinstance(a, tuple):
        return tuple(ratio(x, y) for x, y in zip(a, b))
    return a / b if b else None


def rfmt(v):
    if isinstance(v, tuple):
        return " / ".join(rfmt(x) for x in v)
    return "-" if v is None else f"{v:.2f}"


def function(cell):
    out = []
    for o in cell.outputs:
        s = f"{o} = {cell.function[o]}"
        if o in cell.three_state:
            s += f", high impedance while {cell.three_state[o]}"
        out.append(s)
    return "; ".join(out)


def sheet(cell, ours, theirs, libname, hdname):
    rows = [f"| {k} | {fmt(a)} | {fmt(b)} | {rfmt(ratio(a, b))} |"
            for k, a, b in figures(ours, theirs, cell)]
    return "\n".join([
        f"# {cell.name}", "",
        f"Function: {function(cell)}. {cell.sites} sites, {row.sites(cell.sites):.2f} um x {row.HEIGHT} um.",
        "", f"Corner {cc.VIEW_CORNER}; tables read at input slew {cc.VIEW_SLEW} ns and "
        f"output load {cc.VIEW_LOAD} pF (plus the output pin's own capacitance where the "
        "Liberty gives one, as STA adds it), bilinear interpolation.",
        f"Ours from `{libname}` (RC-extracted layout, ngspice; {thresholds(ours)}); "
        f"{cell.hd_peer} from the kit's `{hdname}` ({thresholds(theirs)}).",
        "", f"| Figure | {cell.name} | {cell.hd_peer} | ours / hd |", "|---|---:|---:|---:|",
        *rows, "",
        "Written by egret/views/datasheet.py from the Liberty files; do not edit.", ""])


# -- flip-flops ---------------------------------------------------------------------------

FLOP_NOTE = (
    "Energies are the Liberty's internal energies (the output load's switching energy, "
    "C V^2 / 2 an edge, is not in them), each entry the mean of its groups where it has "
    "several (`when` states). "
    "Clock energy per cycle with D held = E(CLK rise) + E(CLK fall), at the clock slew. "
    "Energy per cycle with D toggling every cycle = E(CLK rise) + E(CLK fall) "
    "+ (E(D rise) + E(D fall)) / 2 + (E(Q rise) + E(Q fall)) / 2: one D edge and one Q edge "
    "a cycle, rising and falling in turn; Q's from its CLK arc at the stated slew and load, "
    "which holds what a CLK rise that moves Q takes beyond CLK's own rise energy (as hd's "
    "figures read). "
    "D's is its energy while CLK is low (`when` \"!CLK\"): a D edge while CLK is high costs "
    "the same once the master takes it at CLK's fall (a direct simulation of the cycle agrees "
    "within 4%, tests/test_32b_seq_power.py); hd's Liberty gives D one group, used as it is.")


def transistors(netlist, name):
    """Devices of subckt `name` in a CDL or spice file (m= counted), as clockload reads them."""
    ports, body = clockload.subckts(netlist)[name]
    return sum(f.m for f in clockload.fets(ports, body))


def clock_load(netlist, name):
    """(gates on CLK, gates on its buffered copies, buffer transistors) by egret.clockload."""
    n = clockload.count(netlist)[name]
    return n.clock, n.copies, n.buffer


def energy(groups, load=None):
    """(rise, fall) fJ of internal_power groups at the view point, the groups' mean."""
    got = [(verilog.point(g.one("rise_power"), load), verilog.point(g.one("fall_power"), load))
           for g in groups]
    if not got:
        raise ValueError("no internal_power group")
    return tuple(sum(x[i] for x in got) / len(got) * 1e3 for i in (0, 1))


def energy_parts(c, cell):
    """((rise, fall) fJ of CLK, of D while CLK is low, of Q on its CLK arc) (FLOP_NOTE)."""
    (q,), clk, d = cell.outputs, cell.clock, verilog.data_pin(cell)
    pin = c.one("pin", q)
    e_clk = energy(c.one("pin", clk).find("internal_power"))
    groups = c.one("pin", d).find("internal_power")
    e_d = energy([g for g in groups if g.attrs.get("when") == f"!{clk}"] or groups)
    e_q = energy([g for g in pin.find("internal_power") if g.attrs.get("related_pin") == clk],
                 view_load(pin))
    return e_clk, e_d, e_q


def per_cycle(parts, a):
    """fJ per cycle at D activity a (ACTIVITY_NOTE): 0 is D held, 1 toggling every cycle."""
    e_clk, e_d, e_q = parts
    return sum(e_clk) + a * (sum(e_d) / 2 + sum(e_q) / 2)


def held_label(cell):
    return f"Clock energy per cycle, {verilog.data_pin(cell)} held (fJ)"


def activity_label(cell, a):
    return f"Energy per cycle, {verilog.data_pin(cell)} activity {a:.0%} (fJ)"


def energies(c, cell):
    """{label: (rise, fall) or total} fJ of CLK, D and Q and the two sums (FLOP_NOTE)."""
    (q,), clk, d = cell.outputs, cell.clock, verilog.data_pin(cell)
    parts = energy_parts(c, cell)
    return {f"{clk} internal energy, rise / fall (fJ)": parts[0],
            f"{d} internal energy, {clk} low, rise / fall (fJ)": parts[1],
            f"{clk} to {q}: internal energy, {q} rise / fall (fJ)": parts[2],
            held_label(cell): per_cycle(parts, 0),
            f"Energy per cycle, {d} toggling every cycle (fJ)": per_cycle(parts, 1)}


def delay_label(cell):
    (q,) = cell.outputs
    return f"{cell.clock} to {q}: delay, {q} rise / fall (ps)"


def check_label(kind, cell):
    return f"{kind}, {verilog.data_pin(cell)} rise / fall (ps)"


def load_label(cell):
    return (f"Gates on {cell.clock} / on its buffered copies; buffer transistors "
            "(egret.clockload)")


def leakage(c):
    return float(c.attrs["cell_leakage_power"]) * 1e3


def flop_timing(c, cell):
    """{label: (a, b)} ps: CLK -> Q delay and transition, setup, hold, pulse widths."""
    (q,), clk = cell.outputs, cell.clock
    f = verilog.flop_of(c, cell)
    pin = c.one("pin", q)
    t = verilog.arc(pin, "rising_edge", clk)
    slew = tuple(verilog.point(t.one(k), view_load(pin)) * 1e3
                 for k in ("rise_transition", "fall_transition"))
    ps = {k: v * 1e3 for k, v in f.items() if k != "path"}
    return {delay_label(cell): tuple(x * 1e3 for x in f["path"]),
            f"{clk} to {q}: {q} transition rise / fall (ps)": slew,
            check_label("Setup", cell): (ps["setup_rise"], ps["setup_fall"]),
            check_label("Hold", cell): (ps["hold_rise"], ps["hold_fall"]),
            f"Minimum pulse width, {clk} high / low (ps)": (ps["width_high"], ps["width_low"])}


def flop_figures(ours, theirs, cell, cdl, hd_netlist):
    """[(label, ours, hd)] of a flip-flop's page."""
    c, h = lp.cell(ours, cell.name), lp.cell(theirs, cell.hd_peer)
    mine, hds = inputs(c, cell), inputs(h, cell)
    rows = [("Area (um^2)", float(c.attrs["area"]), float(h.attrs["area"])),
            ("Transistors", transistors(cdl, cell.name), transistors(hd_netlist, cell.hd_peer)),
            (load_label(cell), clock_load(cdl, cell.name), clock_load(hd_netlist, cell.hd_peer))]
    rows += [(k, v, hds[k]) for k, v in mine.items()]
    for part in (flop_timing, energies):
        a, b = part(c, cell), part(h, cell)
        rows += [(k, v, b[k]) for k, v in a.items()]
    rows.append(("Leakage, average (pW)", leakage(c), leakage(h)))
    return rows


# -- flip-flops side by side --------------------------------------------------------------

SIDE_TITLE = "## Flip-flops side by side"
ACTIVITIES = (0.1, 0.5)
ACTIVITY_NOTE = (
    "Activity a is the fraction of cycles in which D, and so Q, changes: "
    "E(a) = (clock energy per cycle, D held) + a x [(E(D rise) + E(D fall)) / 2 "
    "+ (E(Q rise) + E(Q fall)) / 2], with the terms defined above (D's while CLK is low, "
    "Q's from its CLK arc); a = 1 is the energy per cycle with D toggling every cycle.")


def column(c, cell, netlist, name):
    """{label: figure} of one column: Liberty cell group c read with `cell`'s pin names,
    and subckt `name` of `netlist`."""
    t, parts = flop_timing(c, cell), energy_parts(c, cell)
    out = {"Area (um^2)": float(c.attrs["area"]),
           "Transistors": transistors(netlist, name),
           load_label(cell): clock_load(netlist, name),
           held_label(cell): per_cycle(parts, 0)}
    out.update({activity_label(cell, a): per_cycle(parts, a) for a in ACTIVITIES})
    for k in (delay_label(cell), check_label("Setup", cell), check_label("Hold", cell)):
        out[k] = t[k]
    out["Leakage, average (pW)"] = leakage(c)
    return out


def netlist(cell, cdl_dir=None):
    """<cdl_dir>/<cell>.cdl where it exists, else the cell's committed CDL."""
    p = Path(cdl_dir) / f"{cell.name}.cdl" if cdl_dir else None
    return p if p and p.is_file() else cell.path(".cdl")


def side_columns(libdir, hd, cdl_dir=None):
    """([(name, column)], [cells without a tt Liberty in libdir]): the cells of SEQUENTIAL
    in list order, then their hd peers, each peer once."""
    cols, missing = [], []
    for f in SEQUENTIAL:
        lib = lib_file(libdir, f)
        if lib.is_file():
            cols.append((f.name, column(lp.cell(lp.read(lib), f.name), f,
                                        netlist(f, cdl_dir), f.name)))
        else:
            missing.append(f.name)
    for f in SEQUENTIAL:
        if f.hd_peer not in [n for n, _ in cols]:
            cols.append((f.hd_peer, column(lp.cell(hd, f.hd_peer), f, kit.hd(HD_SPICE),
                                           f.hd_peer)))
    return cols, missing


def side_section(cols, missing):
    names, flops = [n for n, _ in cols], {c.name for c in SEQUENTIAL}
    rows = [f"| {k} | " + " | ".join(fmt(col[k]) for _, col in cols) + " |"
            for k in cols[0][1]]
    out = [SIDE_TITLE, "",
           f"Corner {cc.VIEW_CORNER}, read as above. One column per flip-flop of the library "
           "(egret.cells.SEQUENTIAL, in its order), each from its own "
           f"`<cell>__{cc.VIEW_CORNER}.lib` and netlist as its own page reads them, then "
           f"{', '.join(n for n in names if n not in flops)} from the kit's files.",
           "", "| Figure | " + " | ".join(names) + " |", "|---|" + "---:|" * len(names),
           *rows, "", ACTIVITY_NOTE]
    if missing:
        out += ["", f"Not in the table, no `{cc.VIEW_CORNER}` Liberty yet: "
                f"{', '.join(missing)}."]
    return out


def about(cell, about_dir=None):
    """The text of <about_dir>/<cell>.about.md (default the cell's folder), or ''."""
    p = Path(about_dir or cell.dir) / f"{cell.name}.about.md"
    return p.read_text().rstrip() if p.is_file() else ""


def flop_sheet(cell, ours, theirs, libname, cdl, side, intro=""):
    rows = [f"| {k} | {fmt(a)} | {fmt(b)} | {rfmt(ratio(a, b))} |"
            for k, a, b in flop_figures(ours, theirs, cell, cdl, kit.hd(HD_SPICE))]
    (q,), d = cell.outputs, verilog.data_pin(cell)
    return "\n".join([
        f"# {cell.name}", "", *([intro, ""] if intro else []),
        f"Function: {q} = {d} at {cell.clock} rising (Liberty ff, next_state {cell.next_state}). "
        f"{cell.sites} sites, {row.sites(cell.sites):.2f} um x {row.HEIGHT} um.",
        "", f"Corner {cc.VIEW_CORNER}; tables read at input slew {cc.VIEW_SLEW} ns "
        f"(on {cell.clock} and on {d}) and output load {cc.VIEW_LOAD} pF, "
        "linear or bilinear interpolation.",
        f"Ours from `{libname}` (ngspice; {thresholds(ours)}) and its netlist "
        f"`{Path(cdl).name}`; {cell.hd_peer} from the kit's `{Path(HD_LIB).name}` "
        f"({thresholds(theirs)}) and `{Path(HD_SPICE).name}`.",
        "", f"| Figure | {cell.name} | {cell.hd_peer} | ours / hd |", "|---|---:|---:|---:|",
        *rows, "", FLOP_NOTE, "", *side_section(*side), "",
        "Written by egret/views/datasheet.py from the Liberty files and netlists; do not edit.",
        ""])


@functools.lru_cache(maxsize=1)
def hd_lib():
    """The kit's hd Liberty, parsed once a process (12 MB: over a second a parse)."""
    return lp.read(kit.hd(HD_LIB))


def build(outdir, libdir=None, cells=CELLS, cdl_dir=None, about_dir=None):
    """Write <outdir>/<family>/<cell>.md for every logic cell and flip-flop with an hd
    peer.  A flip-flop's netlist is <cdl_dir>/<cell>.cdl where that file exists, else its
    committed CDL; its description <about_dir>/<cell>.about.md (about())."""
    libdir = Path(libdir or outdir)
    hd = hd_lib()
    side = None
    out = []
    for c in cells:
        if not ((c.logic or c.sequential) and c.hd_peer):
            continue
        lib = lib_file(libdir, c)
        p = Path(outdir) / c.family / f"{c.name}.md"
        p.parent.mkdir(parents=True, exist_ok=True)
        if c.sequential:
            side = side or side_columns(libdir, hd, cdl_dir)
            p.write_text(flop_sheet(c, lp.read(lib), hd, lib.name, netlist(c, cdl_dir), side,
                                    about(c, about_dir)))
        else:
            p.write_text(sheet(c, lp.read(lib), hd, lib.name, Path(HD_LIB).name))
        out.append(p)
    return out
