"""egret_sc__einvp_1 for the row generator: Z = !A while TE = 1, floating while TE = 0.

Devices: the enable inverter TE -> TEB (right), and the stack Z-A-TE-VGND / Z-A-TEB-VPWR.
The stack's second gate is TE over the n row and TEB over the p row: that column stops in
the band, its n part joined to the inverter's TE line by a low poly bar, its p part taken by
a high poly jog to the TEB pad on its left.  Bar and jog need poly.4 + poly.1 + poly.2 +
poly.1 + poly.4 = 0.66 um between the diffusions, so the n row is 0.55 wide here, not the
split's 0.59.  TEB's drains reach that pad on met1 (li1 would cross the TE pad).
"""
from egret.layout.rowgen import Bar, Desc, Line, Pad, Strip, Via, Wire, crossing
from egret.tech import row, rules as r

NFET_W = 0.55
XA, XS, XE = 0.475, 1.5, 2.05          # lines: A, the TE/TEB column, the inverter's TE
PAD_A, PAD_TEB, PAD_TE = 0.6, 1.08, 1.92
M1_Y = 0.51                             # TEB's met1, over the n row


def desc(cell, split=row.SPLIT):
    ntop = row.NDIFF_BOT + NFET_W
    bar_y = round(ntop + r.POLY_DIFF_SPACE, 3)
    jog_y = round(split.pdiff_bot - r.POLY_DIFF_SPACE - r.POLY_WIDTH, 3)
    pc_mid = split.pc_bot + r.LICON / 2
    teb = crossing(split, XE, 1, NFET_W)
    teb_x, y0, y1 = (teb[0] + teb[2]) / 2, teb[1] + r.LICON / 2, teb[3] - r.LICON / 2
    h = r.LI1_WIDTH / 2
    gx, gy = row.GRID_X, row.GRID_Y
    yp = gy[0] + 3 * gy[1]                  # pin grid row 1.19
    return Desc(
        cell.name, cell.sites,
        lines=(Line(XA, "A", "A"),
               Line(XS, "TE", "TEB", n_top=bar_y + r.POLY_WIDTH, p_bot=jog_y),
               Line(XE, "TE", "TE")),
        n=(Strip(("Z", 0, "_nx", 1, "VGND", 2, "TEB"), w=NFET_W),),
        p=(Strip(("Z", 0, "_px", 1, "VPWR", 2, "TEB")),),
        pads=(Pad("A", PAD_A, to=(0,)), Pad("TEB", PAD_TEB), Pad("TE", PAD_TE, to=(2,))),
        bars=(Bar(XS, XE, bar_y), Bar(PAD_TEB, XS, jog_y)),
        wires=(Wire("TEB", ((teb_x, M1_Y), (PAD_TEB, M1_Y), (PAD_TEB, pc_mid)), "met1"),
               Wire("TEB", ((teb_x, y0), (teb_x, y1)))),
        vias=(Via(teb_x, M1_Y, "x"), Via(PAD_TEB, pc_mid)),
        pins={"A": (PAD_A - h, yp - h, gx[0] + gx[1] + h, yp + h),
              "TE": (gx[0] + 3 * gx[1] - h, yp - h, PAD_TE + h, yp + h),
              "Z": crossing(split, XA, -1, NFET_W)})
