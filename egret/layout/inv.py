"""egret_sc__inv_1: one nfet and one pfet (the row's split) on a shared gate, input A
contacted between the diffusions on the left, output Y on the right."""
from egret.layout import frame
from egret.tech import row, rules as r
from egret.tech.laygo2_tech import UNIT, contacts, load_templates, nm

PFET_W = row.PFET_W
SOURCE_X = 0.52          # source licon left edge: li.3 clear of the A pin column


def mos(kind, name, w, y, split):
    gate_y0 = row.NDIFF_BOT - r.POLY_ENDCAP
    gate_y1 = split.pdiff_top + r.POLY_ENDCAP
    return load_templates()[kind].generate(
        name=name, params=dict(w=w, y=y, gate_y0=gate_y0, gate_y1=gate_y1))


def strap(dsn, x0, diff_y0, diff_y1, to_y):
    """li1 over a column of diffusion licons, run on to a rail or a pin (li.5 ends)."""
    cs = contacts(diff_y0, diff_y1)
    lo, hi = cs[0] - r.LI1_LICON_ENC_DIR, cs[-1] + r.LICON + r.LI1_LICON_ENC_DIR
    frame.rect(dsn, "li1", x0, min(lo, to_y), x0 + r.LICON, max(hi, to_y))


def generate(cell, split=row.SPLIT):
    w = cell.sites * row.SITE_W
    dsn = frame.new(cell.name, w)
    frame.wells(dsn, w, split)
    s = split
    for inst in (mos("nfet", "MN", s.nfet_w, row.NDIFF_BOT, s), mos("pfet", "MP", s.pfet_w, s.pdiff_bot, s)):
        inst.xy = [nm(SOURCE_X), 0]   # off the site grid: the source sits where li.3 allows
        dsn.append(inst)
    sx, dx, gx0 = (inst.pins[k].xy[0][0] / UNIT for k in ("S", "D", "G"))
    # sources to the rails, drains joined by the Y strip
    strap(dsn, sx, row.NDIFF_BOT, s.ndiff_top, 0.0)
    strap(dsn, sx, s.pdiff_bot, s.pdiff_top, row.HEIGHT)
    # Y encloses the drain licons sideways (li.5 is directional), so it ends flush with
    # them and the pfet can grow up to the poly limit without nearing the VPWR li1 (li.3).
    y0 = contacts(row.NDIFF_BOT, s.ndiff_top)[0]
    y1 = contacts(s.pdiff_bot, s.pdiff_top)[-1] + r.LICON
    xpin = row.GRID_X[0] + 2 * row.GRID_X[1]
    frame.pin(dsn, "li1", "Y", dx - r.LI1_LICON_ENC_DIR, y0, xpin + r.LI1_WIDTH / 2, y1)
    gate_contact(dsn, gx0, s)
    return dsn


def gate_contact(dsn, gate_x0, split):
    """Poly from the gate to a licon between the diffusions; A on the li1 column x=0.23."""
    c0 = split.pc_bot
    cx0 = r.NPC_SPACE / 2 + r.NPC_ENC_PC      # rows abut: npc keeps half its spacing from the edge
    frame.rect(dsn, "licon1", cx0, c0, cx0 + r.LICON, c0 + r.LICON)
    frame.rect(dsn, "npc", cx0 - r.NPC_ENC_PC, c0 - r.NPC_ENC_PC,
               cx0 + r.LICON + r.NPC_ENC_PC, c0 + r.LICON + r.NPC_ENC_PC)
    frame.rect(dsn, "poly", cx0 - r.POLY_LICON_ENC_DIR, c0 - r.POLY_LICON_ENC,
               gate_x0 + r.POLY_WIDTH, c0 + r.LICON + r.POLY_LICON_ENC)
    xa = row.GRID_X[0]
    frame.rect(dsn, "li1", cx0 - r.LI1_LICON_ENC_DIR, c0, cx0 + r.LICON + r.LI1_LICON_ENC_DIR, c0 + r.LICON)
    ya0, ya1 = (row.GRID_Y[0] + k * row.GRID_Y[1] for k in (1, 3))   # grid rows 0.51 .. 1.19
    frame.pin(dsn, "li1", "A", xa - r.LI1_WIDTH / 2, ya0 - r.LI1_WIDTH / 2, xa + r.LI1_WIDTH / 2, ya1 + r.LI1_WIDTH / 2)
