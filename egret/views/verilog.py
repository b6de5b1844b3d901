"""Verilog model per cell, hd's style: celldefine, power pins under USE_POWER_PINS,
a functional body and a specify block whose (rise, fall) delays are read from the
cell's tt Liberty at the stated slew and load (corners.VIEW_*), never typed."""
import re
from pathlib import Path

from egret.cells import CELLS, POWER
from egret.char import corners as cc, libparse as lp
from egret.char.check import within
from egret.char.logic import tokens

OPS = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")"}
SPEC = re.compile(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);")
TOL = 0.5e-3     # ns: the model writes ns to 3 decimals, so rounding moves a delay 0.5 ps at most


def expr(fn):
    """Liberty boolean -> Verilog expression (a space between operands means AND)."""
    out, prev = [], None
    for t in tokens(fn):
        if t == "'":
            raise ValueError(f"postfix ' in {fn!r}: write !")
        ends = prev is not None and (prev == ")" or prev not in OPS)
        starts = t in ("!", "(") or t not in OPS
        if ends and starts:
            out.append("&")
        out.append(OPS.get(t, t))
        prev = t
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def lib_file(libdir, cell, corner=cc.VIEW_CORNER):
    return Path(libdir) / cell.family / f"{cell.name}__{corner}.lib"


def delays(cell, libdir):
    """{(pin, out): (rise, fall)} ns from the Liberty at VIEW_SLEW, VIEW_LOAD."""
    g = lp.read(lib_file(libdir, cell))
    out = {}
    for o in cell.outputs:
        for t in lp.cell(g, cell.name).one("pin", o).find("timing"):
            pin = t.attrs["related_pin"]
            r, f = (lp.table(t.one(k)).at(cc.VIEW_SLEW, cc.VIEW_LOAD) for k in ("cell_rise", "cell_fall"))
            out[(pin, o)] = (r, f)
    return out


def ports(cell):
    sig = [f"    output {o}" for o in cell.outputs] + [f"    input  {i}" for i in cell.inputs]
    pwr = [f"    input  {p}" for p in POWER]
    if not sig:
        return ["`ifdef USE_POWER_PINS"] + [",\n".join(pwr)] + ["`endif"]
    return [",\n".join(sig), "`ifdef USE_POWER_PINS", "    ,", ",\n".join(pwr), "`endif"]


def model(cell, libdir):
    guard = cell.name.upper() + "_V"
    head = [f"// {cell.name}: written by egret/views/verilog.py, do not edit.",
            f"`ifndef {guard}", f"`define {guard}", "`timescale 1ns / 1ps",
            "`default_nettype none", "`celldefine", f"module {cell.name} ("]
    body = [");"]
    if cell.logic:
        body += [f"    assign {o} = {expr(cell.function[o])};" for o in cell.outputs]
        body += [f"    // (rise, fall) ns: {cc.VIEW_CORNER} Liberty at input slew {cc.VIEW_SLEW} ns,"
                 f" load {cc.VIEW_LOAD} pF", "    specify"]
        body += [f"        ({p} => {o}) = ({r:.3f}, {f:.3f});"
                 for (p, o), (r, f) in delays(cell, libdir).items()]
        body += ["    endspecify"]
    tail = ["endmodule", "`endcelldefine", "`default_nettype wire", f"`endif  // {guard}", ""]
    return "\n".join(head + ports(cell) + body + tail)


def specify(text):
    """{(pin, out): (rise, fall)} written in a model's specify block."""
    return {(m[1], m[2]): (float(m[3]), float(m[4])) for m in SPEC.finditer(text)}


def mismatches(cell, text, libdir):
    """[(arc, written, from Liberty)] where a written (rise, fall) delay is more than TOL
    from the Liberty's (a difference of exactly TOL passes)."""
    want = delays(cell, libdir)
    got = specify(text)
    bad = [(k, got.get(k), want.get(k)) for k in set(want) ^ set(got)]
    for k in set(want) & set(got):
        if not all(within(abs(a - b), TOL) for a, b in zip(got[k], want[k])):
            bad.append((k, got[k], want[k]))
    return bad


def build(outdir, libdir=None, cells=CELLS):
    """Write <outdir>/<family>/<cell>.v, delays from <libdir or outdir>/<family>/ Liberty."""
    libdir = Path(libdir or outdir)
    out = []
    for c in cells:
        p = Path(outdir) / c.family / f"{c.name}.v"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(model(c, libdir))
        out.append(p)
    return out

