"""One-page Markdown datasheet per logic cell, beside its hd peer.

Every figure is read from a Liberty file (ours, and the kit's hd Liberty) and
interpolated at the stated slew and load; none is typed.  Rows: area, every input's
capacitance, then per timing group its delay and transition, per internal_power
group its energy, and the average leakage; columns ours, hd, ours / hd.

hd's group for one of ours: same related_pin and timing_type, then the same `when`;
hd states no `when` on some arcs (mux2 S), so failing that the same timing_sense.
"""
from pathlib import Path

from egret import kit
from egret.cells import CELLS
from egret.char import corners as cc, libparse as lp
from egret.tech import row
from egret.views.verilog import lib_file, view_load

HD_LIB = f"lib/sky130_fd_sc_hd__{cc.VIEW_CORNER}.lib"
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


def build(outdir, libdir=None, cells=CELLS):
    """Write <outdir>/<family>/<cell>.md for every logic cell with an hd peer."""
    libdir = Path(libdir or outdir)
    hd = lp.read(kit.hd(HD_LIB))
    out = []
    for c in cells:
        if not (c.logic and c.hd_peer):
            continue
        lib = lib_file(libdir, c)
        p = Path(outdir) / c.family / f"{c.name}.md"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(sheet(c, lp.read(lib), hd, lib.name, Path(HD_LIB).name))
        out.append(p)
    return out
