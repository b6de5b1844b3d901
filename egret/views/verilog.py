"""Verilog model per cell, hd's style: celldefine, power pins under USE_POWER_PINS,
a functional body and a specify block whose delays are read from the cell's tt
Liberty at the stated slew and load (corners.VIEW_*), never typed.

Specify paths, one per Liberty timing group (or pair):
- combinational: `(A => Y) = (rise, fall);`, with `if (<when>)` when the group has one;
- three_state_enable + three_state_disable of one pin: the six-delay form
  `(TE => Z) = (01, 10, 0z, z1, 1z, z0);` = (enable rise, enable fall, disable rise
  (0->Z), enable rise, disable fall (1->Z), enable fall).  Icarus honours all six
  (and state-dependent `if` paths) with -gspecify.
A table is read at VIEW_LOAD plus the output pin's own `capacitance` when the
Liberty gives one (a three-state output): the total net capacitance STA looks up.
"""
import re
from pathlib import Path

from egret.cells import CELLS, POWER
from egret.char import corners as cc, libparse as lp
from egret.char.check import within
from egret.char.logic import tokens

OPS = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")"}
SPEC = re.compile(r"^\s*(?:if \((.+)\) )?\((\w+) => (\w+)\) = \(([-\d., ]+)\);", re.M)
TOL = 0.5e-3     # ns: the model writes ns to 3 decimals, so rounding moves a delay 0.5 ps at most
ENABLE, DISABLE = "three_state_enable", "three_state_disable"
SIX = "(01, 10, 0z, z1, 1z, z0)"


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


def view_load(pin):
    """The net capacitance (pF) a table of output `pin` (a Liberty group) is read at."""
    return cc.VIEW_LOAD + float(pin.attrs.get("capacitance", 0))


def _rise_fall(t, load):
    return tuple(lp.table(t.one(k)).at(cc.VIEW_SLEW, load) for k in ("cell_rise", "cell_fall"))


def delays(cell, libdir):
    """{(condition, pin, out): delays ns} from the Liberty at VIEW_SLEW and the view load;
    condition is the Verilog form of the group's `when` ('' without); delays are
    (rise, fall), or the six of a three-state pin (module docstring)."""
    g = lp.read(lib_file(libdir, cell))
    out = {}
    for o in cell.outputs:
        pin = lp.cell(g, cell.name).one("pin", o)
        load, tri = view_load(pin), {}
        for t in pin.find("timing"):
            kind = t.attrs.get("timing_type", "combinational")
            key = (expr(t.attrs["when"]) if "when" in t.attrs else "", t.attrs["related_pin"], o)
            if kind in (ENABLE, DISABLE):
                tri.setdefault(key, {})[kind] = _rise_fall(t, load)
                continue
            if key in out:
                raise ValueError(f"{cell.name}: two {key[1]} -> {o} arcs without a `when` apart")
            out[key] = _rise_fall(t, load)
        for key, d in tri.items():
            (er, ef), (dr, df) = d[ENABLE], d[DISABLE]
            out[key] = (er, ef, dr, er, df, ef)
    return out


def ports(cell):
    sig = [f"    output {o}" for o in cell.outputs] + [f"    input  {i}" for i in cell.inputs]
    pwr = [f"    input  {p}" for p in POWER]
    if not sig:
        return ["`ifdef USE_POWER_PINS"] + [",\n".join(pwr)] + ["`endif"]
    return [",\n".join(sig), "`ifdef USE_POWER_PINS", "    ,", ",\n".join(pwr), "`endif"]


def assign(cell, o):
    fn = expr(cell.function[o])
    if o in cell.three_state:
        return f"    assign {o} = {expr(cell.three_state[o])} ? 1'bz : {fn};"
    return f"    assign {o} = {fn};"


def path(key, d):
    cond, p, o = key
    head = f"if ({cond}) " if cond else ""
    return f"        {head}({p} => {o}) = ({', '.join(f'{x:.3f}' for x in d)});"


def model(cell, libdir):
    guard = cell.name.upper() + "_V"
    head = [f"// {cell.name}: written by egret/views/verilog.py, do not edit.",
            f"`ifndef {guard}", f"`define {guard}", "`timescale 1ns / 1ps",
            "`default_nettype none", "`celldefine", f"module {cell.name} ("]
    body = [");"]
    if cell.logic:
        d = delays(cell, libdir)
        body += [assign(cell, o) for o in cell.outputs]
        body += [f"    // (rise, fall) ns: {cc.VIEW_CORNER} Liberty at input slew {cc.VIEW_SLEW} ns,"
                 f" load {cc.VIEW_LOAD} pF"]
        if any(len(v) == 6 for v in d.values()):
            body += [f"    // six delays {SIX}: enable rise, enable fall, disable 0->z,"
                     " enable rise, disable 1->z, enable fall"]
        body += ["    specify", *(path(k, v) for k, v in d.items()), "    endspecify"]
    tail = ["endmodule", "`endcelldefine", "`default_nettype wire", f"`endif  // {guard}", ""]
    return "\n".join(head + ports(cell) + body + tail)


def specify(text):
    """{(condition, pin, out): delays} written in a model's specify block."""
    return {(m[1] or "", m[2], m[3]): tuple(float(x) for x in m[4].split(","))
            for m in SPEC.finditer(text)}


def mismatches(cell, text, libdir):
    """[(path, written, from Liberty)] where a path is missing or extra, has another
    number of delays, or one delay is more than TOL from the Liberty's (a difference
    of exactly TOL passes)."""
    want = delays(cell, libdir)
    got = specify(text)
    bad = [(k, got.get(k), want.get(k)) for k in set(want) ^ set(got)]
    for k in set(want) & set(got):
        same = len(got[k]) == len(want[k])
        if not (same and all(within(abs(a - b), TOL) for a, b in zip(got[k], want[k]))):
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
