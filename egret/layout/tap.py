"""egret_sc__tap_1: a contacted p-tap to VGND and n-tap to VPWR (no VPB/VNB labels: the
taps make them one net with the rails, which then carry the rail names).

Every cell carries nsdm across the VGND edge and psdm across the VPWR edge
(row.IMP_BAND), so the tap's own implants are islands between those bands that
stop IMP_SPACE short of the logic cells' implant edge (row.WELL_EDGE): no two
implants of one type meet corner to corner where a tap abuts a logic cell.
"""
from egret.layout import frame
from egret.tech import row, rules as r
from egret.tech.laygo2_tech import contacts


def generate(cell, split=row.SPLIT):
    w = cell.sites * row.SITE_W
    dsn = frame.new(cell.name, w)
    b, e, h = row.IMP_BAND, split.well_edge, row.HEIGHT
    frame.rect(dsn, "nsdm", 0, -b, w, b)
    frame.rect(dsn, "psdm", 0, h - b, w, h + b)
    frame.rect(dsn, "nwell", 0, e, w, h + b)
    islands = (("psdm", b, e - r.IMP_SPACE, 0.0), ("nsdm", e + r.IMP_SPACE, h - b, h))
    for implant, y0, y1, rail in islands:
        frame.rect(dsn, implant, 0, y0, w, y1)
        tap(dsn, w, y0 + r.IMP_ENC_DIFF, y1 - r.IMP_ENC_DIFF, rail)
    return dsn


def tap(dsn, w, y0, y1, rail):
    """Tap diffusion centred in the cell, its licon enclosed by licon.7 sideways, li1 to the rail."""
    x0 = w / 2 - r.LICON / 2
    frame.rect(dsn, "tap", x0 - r.TAP_LICON_ENC, y0, x0 + r.LICON + r.TAP_LICON_ENC, y1)
    cs = contacts(y0, y1)
    for c in cs:
        frame.rect(dsn, "licon1", x0, c, x0 + r.LICON, c + r.LICON)
    lo, hi = cs[0] - r.LI1_LICON_ENC_DIR, cs[-1] + r.LICON + r.LI1_LICON_ENC_DIR
    frame.rect(dsn, "li1", x0, min(lo, rail), x0 + r.LICON, max(hi, rail))
