"""mux2_1's planted faults shared by the LVS test and the function check: its data input and
select exchanged (in the layout's labels, or in a copy of the CDL), and its pm met1 cut open."""
from egret.cells import BY_NAME
from egret.layout import mux2
from egret.tech import rules as r

MUX2 = BY_NAME["egret_sc__mux2_1"]
SWAP = ("A0", "S")           # mux2_1's data input and select


def pm_gap(short=0.0):
    """The box that cuts mux2_1's pm met1 (y = mux2.P_M1) between its first and second mcon,
    leaving their met1 pads (met1.5 along the wire) whole; `short` keeps that much of the
    wire's bottom edge."""
    x0, x1 = sorted(v.x for v in mux2.desc(MUX2).vias if v.y == mux2.P_M1)[:2]
    pad = r.MCON / 2 + r.MET1_MCON_ENC_DIR
    h = r.MET1_WIDTH / 2
    return ((round(x0 + pad, 3), round(mux2.P_M1 - h + short, 3)),
            (round(x1 - pad, 3), round(mux2.P_M1 + h, 3)))


def rewrite(cdl, out, fix):
    """A copy of `cdl` with fix(words) applied to each device card (X lines)."""
    lines = cdl.read_text().splitlines()
    for i, x in enumerate(lines):
        words = x.split()
        if words[:1] and words[0][:1].upper() == "X":
            lines[i] = " ".join(fix(words))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def swapped(cdl, out, a, b, dev=None):
    """A copy of `cdl` with nets a and b exchanged on the terminals of its device cards (of
    `dev` only, if given); the .SUBCKT port list stays."""
    swap = {a: b, b: a}

    def fix(w):
        if dev not in (None, w[0]):
            return w
        return [w[0], *(swap.get(n, n) for n in w[1:5]), *w[5:]]
    return rewrite(cdl, out, fix)
