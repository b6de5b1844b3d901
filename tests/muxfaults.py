"""mux2_1's planted faults shared by the LVS test and the function check: its data input and
select exchanged, and its pm met1 cut open."""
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
