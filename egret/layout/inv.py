"""egret_sc__inv_1 for the row generator: one nfet and one pfet (the row's split) on a
shared gate, input A contacted in the band on the left, output Y on the right."""
from egret.layout.rowgen import Desc, Line, Pad, Strip
from egret.tech import row, rules as r
from egret.tech.laygo2_tech import contacts

GATE_X = 0.82        # the source licon 0.52 from the edge: li.3 clear of the A pin column


def desc(cell, split=row.SPLIT):
    # Y encloses the drain licons sideways (li.5 is directional), so it ends flush with
    # them and the pfet can grow up to the poly limit without nearing the VPWR li1 (li.3).
    y0 = contacts(row.NDIFF_BOT, split.ndiff_top)[0]
    y1 = contacts(split.pdiff_bot, split.pdiff_top)[-1] + r.LICON
    drain = GATE_X + r.POLY_WIDTH / 2 + r.LICON_GATE_SPACE
    xa, xy = row.GRID_X[0], row.GRID_X[0] + 2 * row.GRID_X[1]
    ya0, ya1 = (row.GRID_Y[0] + k * row.GRID_Y[1] for k in (1, 3))   # grid rows 0.51 .. 1.19
    h = r.LI1_WIDTH / 2
    # rows abut: the pad's npc keeps half npc.2 from the edge
    pad_x = r.NPC_SPACE / 2 + r.NPC_ENC_PC + r.LICON / 2
    return Desc(
        cell.name, cell.sites,
        lines=(Line(GATE_X, "A", "A"),),
        n=(Strip(("VGND", 0, "Y")),),
        p=(Strip(("VPWR", 0, "Y")),),
        pads=(Pad("A", pad_x, to=(0,), enc="x"),),
        pins={"A": (xa - h, ya0 - h, xa + h, ya1 + h),
              "Y": (drain - r.LI1_LICON_ENC_DIR, y0, xy + h, y1)})
