"""egret_sc__mux2_1 for the row generator: X = S ? A1 : A0, 12 transistors.

An AOI22 (xb = !(A1&S | A0&SB)), the select inverter S -> SB and the output inverter
xb -> X.  Left to right: the AOI's A1 and S, the select inverter beside that S (one pad
joins both S lines), a break, the AOI's SB and A0, a break, the output inverter.  The
AOI's p row joins its parallel pairs at pm in three places and xb lies at different x in
the two rows, so pm runs on met1 over the p row and xb on met1 over the n row (li1 cannot
pass the pads in the one band).  The pfets are 0.63 wide, not the split's 0.67, so that
li1 encloses every p licon above and below (li.5) and neighbouring p straps keep li.3.
"""
from egret.layout.rowgen import Desc, Line, Pad, Strip, Via, Wire, crossing
from egret.tech import row, rules as r

PFET_W = 0.63
X1, XS, XI, XB, X0, XO = 0.475, 0.905, 1.335, 2.285, 2.715, 3.665   # A1 S S SB A0 xb
PAD_A1, PAD_S, PAD_SB, PAD_A0, PAD_XB = 0.475, 1.12, 2.16, 2.99, 3.47
N_M1, P_M1 = 0.51, 1.81                 # met1 of xb over the n row, of pm over the p row


def mid(a, b):
    return round((a + b) / 2, 3)


def desc(cell, split=row.SPLIT):
    h = r.LI1_WIDTH / 2
    gx, gy = row.GRID_X, row.GRID_Y
    yp = gy[0] + 3 * gy[1]                  # pin grid row 1.19
    pc = split.pc_bot + r.LICON / 2
    off = r.POLY_WIDTH / 2 + r.LICON_GATE_SPACE + r.LICON / 2
    xb_l, xb_r, xb_p = X1 - off, X0 + off, mid(XB, X0)
    pm = (mid(X1, XS), XB - off, X0 + off)
    sb = XI + off
    return Desc(
        cell.name, cell.sites,
        lines=(Line(X1, "A1", "A1"), Line(XS, "S", "S"), Line(XI, "S", "S"),
               Line(XB, "SB", "SB"), Line(X0, "A0", "A0"), Line(XO, "xb", "xb")),
        n=(Strip(("xb", 0, "_m1", 1, "VGND", 2, "SB")), Strip(("VGND", 3, "_m2", 4, "xb")),
           Strip(("VGND", 5, "X"))),
        p=(Strip(("VPWR", 0, "pm", 1, "VPWR", 2, "SB"), w=PFET_W),
           Strip(("pm", 3, "xb", 4, "pm"), w=PFET_W), Strip(("VPWR", 5, "X"), w=PFET_W)),
        pads=(Pad("A1", PAD_A1, to=(0,)), Pad("S", PAD_S, to=(1, 2)), Pad("SB", PAD_SB, to=(3,)),
              Pad("A0", PAD_A0, to=(4,)), Pad("xb", PAD_XB, to=(5,))),
        wires=(Wire("SB", ((sb, pc), (PAD_SB, pc))),
               Wire("SB", ((sb, N_M1), (sb, P_M1))),
               Wire("xb", ((xb_p, N_M1), (xb_p, P_M1))),
               Wire("xb", ((xb_l, N_M1), (PAD_XB, N_M1), (PAD_XB, pc)), "met1"),
               Wire("pm", ((pm[0], P_M1), (pm[2], P_M1)), "met1")),
        vias=(Via(xb_l, N_M1, "x"), Via(xb_p, N_M1, "x"), Via(xb_r, N_M1, "x"), Via(PAD_XB, pc),
              *(Via(x, P_M1, "x") for x in pm)),
        pins={"A1": (gx[0] - h, yp - h, PAD_A1 + h, yp + h),
              "S": (PAD_S - h, yp - h, PAD_S + h, yp + h),
              "A0": (PAD_A0 - h, yp - h, PAD_A0 + h, yp + h),
              "X": crossing(split, XO, 1, pfet_w=PFET_W)})
