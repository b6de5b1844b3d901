"""The egret row: one height, one site, one n-well edge and one implant edge for every cell.

Vertical budget (um, from the VGND edge), why each number is what it is:
  NDIFF_BOT 0.235  poly end >= POLY_SPACE/2 from the edge (rows flip) after the poly.8 endcap
                   (drain li1 encloses its licons sideways, li.5, so it stays li.3 clear
                   of the rail li1)
  ndiff_top        NDIFF_BOT + the nfet width
  pc               poly contact licon.14 above the n-diffusion
  well_edge        n-well and implant edge: licon.9 (poly contact to psdm 0.11) above the poly
                   contact; >= difftap.9 (0.34) above the n-diffusion
  pdiff_bot        well_edge + difftap.8 (0.18, n-well enclosing p-diffusion)
  pdiff_top <= HEIGHT - POLY_SPACE/2 - POLY_ENDCAP = 2.145
so nfet W + pfet W <= 2.145 - 0.235 - 0.65 = 1.26 um.

The split (NFET_W, PFET_W) was chosen by a sweep (egret/char/split.py, report in
cells/inv/row_split.md): inv_1 built, R+C-extracted and simulated at each candidate beside
hd inv_1 extracted from the kit's layout by the same flow, at the datasheet's slew and load,
tt and ss; the split with the smallest worst ratio of the 8 (delay and transition, rise and
fall, two corners) wins.  Later cells take these widths and widen by fingers.
"""
from dataclasses import dataclass

from egret.tech import rules as r

HEIGHT = 2.38             # 7 tracks of 0.34
SITE_W = 0.46
SITE_NAME = "egret_site"
RAIL_W = 0.48             # met1, centred on each edge
LI_RAIL_W = 0.17          # li1 under the met1 rail, centred on the edge
RAIL_MCON_PITCH = SITE_W  # one rail mcon per site, centred on the site and the edge
GRID_X = (0.23, 0.46)     # li1 pin grid: offset, pitch
GRID_Y = (0.17, 0.34)

IMP_BAND = 0.19           # every implant crosses its rail edge by this (half nsd/psd.1)
NDIFF_BOT = round(r.POLY_SPACE / 2 + r.POLY_ENDCAP, 3)
PDIFF_TOP_MAX = round(HEIGHT - r.POLY_SPACE / 2 - r.POLY_ENDCAP, 3)


@dataclass(frozen=True)
class Split:
    """The row's device widths and the heights that follow from them."""
    nfet_w: float
    pfet_w: float

    @property
    def ndiff_top(self):
        return round(NDIFF_BOT + self.nfet_w, 3)

    @property
    def pc_bot(self):
        return round(self.ndiff_top + r.PC_DIFF_SPACE, 3)

    @property
    def pc_top(self):
        return round(self.pc_bot + r.LICON, 3)

    @property
    def well_edge(self):
        return round(max(self.pc_top + r.PC_PSDM_SPACE, self.ndiff_top + r.NWELL_SPACE_NDIFF), 3)

    @property
    def pdiff_bot(self):
        return round(self.well_edge + r.NWELL_ENC_PDIFF, 3)

    @property
    def pdiff_top(self):
        return round(self.pdiff_bot + self.pfet_w, 3)

    def fits(self):
        return self.pdiff_top <= PDIFF_TOP_MAX + 1e-9


# Chosen by the sweep (cells/inv/row_split.md): the worst of the 8 ratios to hd inv_1 is
# smallest (1.10) on the budget's edge at 0.59 / 0.67.  A wider nfet buys the falling
# edge (hd's is 0.65) what a narrower pfet costs the rising one; pfet_01v8 is stronger per
# um than hd's pfet_01v8_hvt.  Below 0.42 um the nfet is the special_nfet_01v8, but at 0.42
# the plain nfet_01v8 is weaker than the 0.36 special one, so only a much wider one pays.
NFET_W = 0.59
PFET_W = 0.67
SPLIT = Split(NFET_W, PFET_W)
NDIFF_TOP = SPLIT.ndiff_top
PC_BOT = SPLIT.pc_bot
PC_TOP = SPLIT.pc_top
WELL_EDGE = SPLIT.well_edge           # n-well and nsdm/psdm edge, every cell
PDIFF_BOT = SPLIT.pdiff_bot

# Latch-up: Magic grows each contacted tap by 17 x 0.84 + 0.635 (p side) and
# 11 x 1.27 + 0.945 (n side) = 14.915 um beyond the licon edge.  Two taps whose
# licons (0.17 wide, centred in the tap cell) sit P apart cover every diffusion
# between them when P <= 2 * (14.915 + 0.17 / 2).
LU_GROW = 14.915
TAP_PITCH_MAX = 2 * (LU_GROW + r.LICON / 2)
TAP_PITCH_SITES = int(TAP_PITCH_MAX / SITE_W + 1e-9)     # 65 sites = 29.90 um


def sites(n):
    return round(n * SITE_W, 3)
