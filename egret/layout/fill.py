"""egret_sc__fill_N: rails, wells and implants only, so that gaps in a row keep them continuous."""
from egret.layout import frame
from egret.tech import row


def generate(cell, split=row.SPLIT):
    w = cell.sites * row.SITE_W
    dsn = frame.new(cell.name, w)
    frame.wells(dsn, w, split)
    return dsn
