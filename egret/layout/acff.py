"""egret_sc__acff_1 for the row generator: the adaptive-coupling flip-flop, 22 devices, all
0.42 um wide.

Left to right (gate net: n device [nets], p device [nets]):
  Y    DB   XMN3 [VPWR|a1]   XMP6 [VGND|b1]   its rail licons at different x, so that the n
                                              VPWR li1 rises past the p VGND one
  X    DB   XMN4 [VGND|b1]   XMP5 [VPWR|a1]   one DB pad between Y and X
  fb   MB   XMN2 [b1|M]      XMP4 [a1|M]      a1's p licon drops to met1 T1 over the n b1
                                              diffusion, b1's n licon rises to T4 over p a1
  Dinv D    XMN0 [DB|VGND]   XMP0 [DB|VPWR]   D's pad right of it, fed by pm1's D licon
  pm1  CLK  -                XMP1 [D|M]
  msp  CLK  -                XMP2 [DB|MB]     one CLK pad for pm1 and msp
  mi   M    XMN1 [MB|VGND]   XMP3 [MB|VPWR]
  foot CLK  XMN6 [VGND|F]    -
  msn  CLK  XMN5 [MB|S]      -                one CLK pad (the pin) for foot and msn
  ws   M    XMN8 [S|F]       -
  wq   MB   XMN7 [F|Q]       -
  oi   S    XMN9 [Q|VGND]    XMP7 [Q|VPWR]    its pad on kp's S riser
  kp   Q    XMN10 [S|c1]     XMP8 [S|VPWR]
  acs  M    XMN11 [c1|VGND]  XMP9 [c1|VGND]

A router reaches a pin with an mcon and a met1 pad that keep met1.2 from all of the cell's
met1 (LEF writes it as OBS), so each pin needs a track left free over it; the order keeps at
most three long nets over each pin:
- D's pad sits between the input inverter and pm1: only DB (T4), M (T1) and MB (T2) pass,
  CLK starts at pm1's pad to its right, so T3 is free over the pad.
- The master pass gate's halves take separate lines: XMP2 (msp) ends DB, XMN5 (msn) starts S
  in the slave, after DB has ended, so no x needs five tracks.
- foot and msn share one CLK pad; its li1 reaches CLK's T3 via at the left end and holds the
  pin a via's spacing (VIA_VIA) further right, where only F (T1), M (T2) and MB (T4) pass.
- Q's pin is on its n licon (y 0.51): F ends on T1 before it and Q climbs to T4.

met1 tracks: T1 over the n row, T2 and T3 in the band, T4 over the p row, 0.37 apart so
that vias on neighbouring tracks keep met1.2:
  T1  a1 (Y to fb), M (fb to mi's pad), F (foot to ws/wq)
  T2  MB (fb's pad to the msp/mi drain), M (mi's, ws's and acs's pads)
  T3  DB (its pad to the inverter), CLK (pm1/msp pad to the slave pad), S (msn to kp), Q (kp)
  T4  b1 (Y to X), DB (inverter to msp), MB (msp/mi drain, msn, wq's pad), Q (oi to kp)
Vias long in y (0.23 wide) where two on one track sit 0.37 apart (VIA_YY).
"""
from egret.layout.rowgen import Desc, Line, Pad, Strip, Via, Wire
from egret.tech import row, rules as r
from egret.tech.laygo2_tech import contacts

W = 0.42                                                              # every device
H = r.LICON / 2                                                       # 0.085
GATE_C = r.POLY_WIDTH / 2 + r.LICON_GATE_SPACE + H                    # 0.215: licon to gate
BREAK = round(2 * (H + r.LICON_DIFF_ENC) + r.DIFF_SPACE, 3)           # 0.52: licons across a
                                                                      # diffusion break
Y_X = round(2 * H + r.LI1_SPACE, 3)                                   # 0.34: li1 to li1
H_Y = H + r.POLY_LICON_ENC                                            # 0.135: narrow pad
PAD_PAD = round(2 * H_Y + r.POLY_SPACE, 3)                            # 0.48
PAD_LINE = round(H_Y + r.POLY_SPACE + r.POLY_WIDTH / 2, 3)            # 0.42: pad to a line
                                                                      # it does not join
VIA_VIA = round(2 * (H + r.MET1_MCON_ENC_DIR) + r.MET1_SPACE, 3)      # 0.43: one track (and a
                                                                      # router's pad to a via)
VIA_YY = round(2 * (H + r.MET1_MCON_ENC) + r.MET1_SPACE, 3)           # 0.37: both long in y
FAR = GATE_C + Y_X                                                    # 0.555
T1, T2, T3, T4 = 0.495, 0.865, 1.235, 1.605
SITES = 26                                                            # X["edge"] / SITE_W
PIN_Y = (row.GRID_Y[0] + row.GRID_Y[1], row.GRID_Y[0] + 3 * row.GRID_Y[1])   # 0.51, 1.19


def column(x0):
    """The first pin grid column at or right of x0."""
    gx = row.GRID_X
    k = -(-round((x0 - gx[0]) * 1000) // round(gx[1] * 1000))
    return round(gx[0] + k * gx[1], 3)


def xs():
    """Every x of the cell (um), left to right, from the rules above."""
    x = {"Y": r.DIFF_EDGE + r.LICON_DIFF_ENC + H + FAR}
    x["YG"] = x["Y"] - FAR                        # Y's p VGND licon
    x["YA"] = x["Y"] + GATE_C                     # a1 (n) and b1 (p) licons
    x["X"] = x["YA"] + BREAK + GATE_C
    x["PDB"] = (x["Y"] + x["X"]) / 2              # DB pad: Y and X
    x["B1"] = x["X"] + GATE_C                     # b1 riser
    x["A1"] = x["B1"] + Y_X                       # a1 riser
    x["PFB"] = x["A1"] + Y_X                      # MB pad between the risers
    x["MR"] = x["PFB"] + Y_X                      # M riser
    x["fb"] = x["MR"] - GATE_C
    x["DBL"] = x["MR"] + BREAK                    # DB riser, left of the inverter
    x["Dinv"] = x["DBL"] + GATE_C
    x["VV"] = x["Dinv"] + GATE_C                  # its rail licons
    x["XD"] = x["VV"] + BREAK                     # pm1's D licon: D drops to the pad
    x["pm1"] = x["XD"] + GATE_C
    x["PD"] = x["pm1"] - PAD_LINE                 # D's pad, clear of pm1's poly
    x["MP"] = x["pm1"] + GATE_C                   # M licon, drops to T1
    x["PC"] = x["MP"] + Y_X                       # CLK pad: pm1 and msp, li.3 from MP
    x["DBX"] = x["MP"] + BREAK                    # msp's DB licon, on T4
    x["msp"] = x["DBX"] + GATE_C
    x["MBR"] = x["msp"] + GATE_C                  # MB riser (msp/mi p, mi n)
    x["mi"] = x["MBR"] + GATE_C
    x["PMI"] = x["MBR"] + VIA_YY                  # mi's pad: M climbs T1 to T2, its T2 via
                                                  # beside MB's on MBR
    x["foot"] = x["PMI"] + PAD_PAD                # its pad on the line: CLK's slave pad
    x["XV"] = x["PMI"] + VIA_YY                   # CLK's T3 via: met1.2 diagonally from
                                                  # PMI's T2 via, li.3 from its li1
    x["PIN"] = column(x["XV"] + VIA_VIA)          # CLK's pin: the router's pad clear of
                                                  # the T3 via
    x["F1"] = x["foot"] + GATE_C                  # F licon (foot), on T1
    x["MBS"] = max(x["PIN"] + Y_X, x["F1"] + BREAK)   # msn's MB licon rises to T4: li.3
                                                  # from the pin, a break after F
    x["msn"] = x["MBS"] + GATE_C
    x["SS"] = x["msn"] + GATE_C                   # S licon (msn/ws) rises to T3
    x["ws"] = x["SS"] + GATE_C
    x["PWS"] = x["SS"] + Y_X                      # ws's pad, li.3 from SS
    x["wq"] = x["PWS"] + PAD_PAD                  # its pad on the line, climbs to T4
    x["F2"] = x["ws"] + round((x["wq"] - x["ws"]) / 2, 2)   # F licon (ws/wq), on T1
    x["QR"] = x["wq"] + VIA_YY                    # Q riser: its T4 via beside MB's on wq's
                                                  # pad
    x["oi"] = x["QR"] + GATE_C
    x["VO"] = x["oi"] + GATE_C                    # oi's rail licons
    x["SR"] = x["VO"] + BREAK                     # S riser (kp)
    x["kp"] = x["SR"] + GATE_C
    x["POI"] = x["kp"] - PAD_LINE                 # oi's pad, li1 over to SR
    x["VK"] = x["kp"] + GATE_C                    # kp's p VPWR licon
    x["PKP"] = x["SR"] + VIA_VIA                  # kp's pad: Q drops T4 to T3 beside S's
                                                  # T3 via (kp's VPWR licon is above it)
    x["C1R"] = x["VK"] + BREAK                    # c1 riser
    x["acs"] = x["C1R"] + GATE_C
    x["PACS"] = x["C1R"] + Y_X                    # acs's pad, li.3 from the c1 riser
    x["VGR"] = x["PACS"] + Y_X                    # acs's VGND (p licon's li1 to the rail)
    x["edge"] = x["VGR"] + H + r.LICON_DIFF_ENC + r.DIFF_EDGE
    return {k: round(v, 3) for k, v in x.items()}


X = xs()
LINES = ("Y", "X", "fb", "Dinv", "pm1", "msp", "mi", "foot", "msn", "ws", "wq", "oi", "kp",
         "acs")
I = {k: i for i, k in enumerate(LINES)}
GATES = {"Y": "DB", "X": "DB", "fb": "MB", "Dinv": "D", "pm1": "CLK", "msp": "CLK", "mi": "M",
         "foot": "CLK", "msn": "CLK", "ws": "M", "wq": "MB", "oi": "S", "kp": "Q", "acs": "M"}


def lines(split):
    out = []
    for k in LINES:
        g = GATES[k]
        if k in ("pm1", "msp"):
            out.append(Line(X[k], None, g, p_bot=split.pc_bot))
        elif k in ("foot", "msn", "ws", "wq"):
            out.append(Line(X[k], g, None, n_top=split.pc_top))
        else:
            out.append(Line(X[k], g, g))
    return tuple(out)


def strips():
    i = I
    n = (Strip(("VPWR", i["Y"], "a1"), w=W),
         Strip(("VGND", i["X"], "b1", i["fb"], "M"), w=W, at=((1, X["B1"]),)),
         Strip(("DB", i["Dinv"], "VGND"), w=W),
         Strip(("MB", i["mi"], "VGND", i["foot"], "F"), w=W, at=((1, X["mi"] + GATE_C),)),
         Strip(("MB", i["msn"], "S", i["ws"], "F", i["wq"], "Q", i["oi"], "VGND"), w=W,
               at=((2, X["F2"]), (3, X["QR"]))),
         Strip(("S", i["kp"], "c1", i["acs"], "VGND"), w=W, at=((1, X["C1R"]), (2, X["VGR"]))))
    p = (Strip(("VGND", i["Y"], "b1"), w=W, at=((0, X["YG"]),)),
         Strip(("VPWR", i["X"], "a1", i["fb"], "M"), w=W, at=((1, X["A1"]),)),
         Strip(("DB", i["Dinv"], "VPWR"), w=W),
         Strip(("D", i["pm1"], "M"), w=W),
         Strip(("DB", i["msp"], "MB", i["mi"], "VPWR"), w=W),
         Strip(("Q", i["oi"], "VPWR"), w=W, at=((0, X["QR"]),)),
         Strip(("S", i["kp"], "VPWR"), w=W),
         Strip(("c1", i["acs"], "VGND"), w=W, at=((1, X["VGR"]),)))
    return n, p


PADS = (("DB", "PDB", ("Y", "X")), ("MB", "PFB", ("fb",)), ("D", "PD", ("Dinv",)),
        ("CLK", "PC", ("pm1", "msp")), ("M", "PMI", ("mi",)), ("CLK", "foot", ("foot", "msn")),
        ("M", "PWS", ("ws",)), ("MB", "wq", ("wq",)), ("S", "POI", ("oi",)),
        ("Q", "PKP", ("kp",)), ("M", "PACS", ("acs",)))
# where each pad's li1 runs for its via (D's and oi's pads are fed by li1)
PAD_TRACK = {"PDB": T3, "PFB": T2, "PC": T3, "PMI": T2, "PWS": T2, "wq": T4, "PKP": T3,
             "PACS": T2}


def pads():
    return tuple(Pad(net, X[k], to=tuple(I[t] for t in to)) for net, k, to in PADS)


def wires(split):
    pc = split.pc_bot + H
    yn = contacts(row.NDIFF_BOT, row.NDIFF_BOT + W)[0] + H          # 0.445
    yp = contacts(split.pdiff_bot, split.pdiff_bot + W)[0] + H      # 1.685
    li = [Wire(net, ((X[k], yn), (X[k], yp)))                      # nets crossing the band
          for net, k in (("M", "MR"), ("DB", "DBL"), ("MB", "MBR"), ("Q", "QR"),
                         ("S", "SR"), ("c1", "C1R"))]
    li += [Wire("b1", ((X["B1"], yn), (X["B1"], T4))), Wire("a1", ((X["A1"], yp), (X["A1"], T1))),
           Wire("D", ((X["XD"], yp), (X["XD"], pc), (X["PD"], pc))),
           Wire("M", ((X["MP"], yp), (X["MP"], T1))),
           Wire("MB", ((X["MBS"], yn), (X["MBS"], T4))),
           Wire("S", ((X["SS"], yn), (X["SS"], T3))),
           Wire("S", ((X["POI"], pc), (X["SR"], pc)), w=2 * (H + r.LI1_LICON_ENC_DIR)),  # no
                                                  # notch between the pad's li1 and SR's
           # CLK's slave pad: T3 via at its left end, the pin at its right end
           Wire("CLK", ((X["XV"], T3), (X["XV"], PIN_Y[1]), (X["PIN"], PIN_Y[1])))]
    li += [Wire(n, ((X[k], pc), (X[k], PAD_TRACK[k]))) for n, k, _ in PADS if k in PAD_TRACK]
    m1 = [Wire("a1", ((X["YA"], T1), (X["A1"], T1))),
          Wire("b1", ((X["YA"], T4), (X["B1"], T4))),
          Wire("DB", ((X["PDB"], T3), (X["DBL"], T3))),
          Wire("DB", ((X["DBL"], T4), (X["DBX"], T4))),
          Wire("MB", ((X["PFB"], T2), (X["MBR"], T2))),
          Wire("MB", ((X["MBR"], T4), (X["wq"], T4))),
          Wire("M", ((X["MR"], T1), (X["PMI"], T1), (X["PMI"], T2), (X["PACS"], T2))),
          Wire("CLK", ((X["PC"], T3), (X["XV"], T3))),
          Wire("F", ((X["F1"], T1), (X["F2"], T1))),
          Wire("S", ((X["SS"], T3), (X["SR"], T3))),
          Wire("Q", ((X["QR"], T4), (X["PKP"], T4), (X["PKP"], T3)))]
    return tuple(li) + tuple(Wire(w.net, w.pts, "met1") for w in m1)


def vias():
    x_long = [("YA", T1), ("A1", T1), ("YA", T4), ("B1", T4), ("DBL", T3), ("DBL", T4),
              ("DBX", T4), ("MR", T1), ("MP", T1), ("MBR", T4), ("MBS", T4), ("XV", T3),
              ("F1", T1), ("F2", T1), ("SS", T3), ("SR", T3)]
    x_long += [(k, PAD_TRACK[k]) for _, k, _ in PADS if k in PAD_TRACK and k not in ("PMI", "wq")]
    y_long = [("MBR", T2), ("PMI", T2), ("wq", T4), ("QR", T4)]      # 0.37 from a neighbour
    return (tuple(Via(X[k], y, "x") for k, y in x_long)
            + tuple(Via(X[k], y, "y") for k, y in y_long))


def box(x, y):
    """The li1 pin box: the router's mcon site at grid point (x, y)."""
    return (round(x - H, 3), round(y - H, 3), round(x + H, 3), round(y + H, 3))


def pins():
    """D on its pad, CLK at the right end of its slave pad's li1, Q on its n licon: each at
    a grid point whose router pad keeps met1.2 from the cell's met1."""
    return {"D": box(column(X["PD"]), PIN_Y[1]),
            "CLK": box(X["PIN"], PIN_Y[1]),
            "Q": box(column(X["QR"] - 2 * H), PIN_Y[0])}   # overlaps Q's licon li1


def desc(cell, split=row.SPLIT):
    if row.sites(cell.sites) < X["edge"]:
        raise ValueError(f"{cell.name} needs {SITES} sites, not {cell.sites}")
    n, p = strips()
    return Desc(cell.name, cell.sites, lines=lines(split), n=n, p=p, pads=pads(),
                wires=wires(split), vias=vias(), pins=pins())
