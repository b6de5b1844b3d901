"""The tap pitch limit, exact to the site.  Magic's LU.2/LU.3 (sky130A.tech `ptap_reach`,
`ntap_reach`) grow each contacted tap's licon by a fixed total; two taps cover every diffusion
between them while their licons' inner edges are at most twice that apart.  So the largest
clean tap-centre pitch is floor((2 grow + licon) / site) sites, which must be row.py's
TAP_PITCH_SITES and spec.yaml's.  Checked in Magic with one row: tap, fills, inv_1 placed so
that the middle between the tap centres falls in its n- and p-diffusion (the point farthest
from both taps), fills, tap: clean at TAP_PITCH_SITES, LU.2 and LU.3 one site more."""
import re

import gdstk
import pytest

from egret import kit, spec
from egret.cells import BY_NAME, TAP
from egret.signoff import compose, magic_drc
from egret.tech import layers as L
from egret.tech import row

INV = BY_NAME[compose.INV]
FILL = {BY_NAME[compose.FILL1].sites: compose.FILL1, BY_NAME[compose.FILL2].sites: compose.FILL2}


def grow(templayer):
    """Total grow of a templayer of the kit's Magic DRC style (its distances in nanometres)."""
    text = (kit.root() / "libs.tech/magic/sky130A.tech").read_text()
    style = text[text.index("\nstyle drc\n"):]
    assert re.search(r"^\s*scalefactor\s+\d+\s+nanometers", style[:500], re.M)
    block = re.search(rf"^\s*templayer {templayer}\s.*?(?=^\s*templayer )", style, re.M | re.S).group(0)
    return sum(int(g) for g in re.findall(r"^\s*grow (\d+)", block, re.M)) / 1000


def _cell(gds_dir, name):
    return gdstk.read_gds(str(gds_dir / f"{name}.gds")).top_level()[0].flatten()


def tap_licon(gds_dir):
    """x-interval of the tap cell's licons (both taps share it)."""
    cell = _cell(gds_dir, TAP.name)
    xs = {tuple(round(v, 3) for v in (p.bounding_box()[0][0], p.bounding_box()[1][0]))
          for p in cell.get_polygons(layer=L.LICON[0], datatype=L.LICON[1])}
    assert len(xs) == 1, xs
    return xs.pop()


def sd_regions(gds_dir):
    """x-intervals of inv_1's source/drain diffusion (diff off the gate), n-side and p-side."""
    cell = _cell(gds_dir, INV.name)
    sd = gdstk.boolean(cell.get_polygons(layer=L.DIFF[0], datatype=L.DIFF[1]),
                       cell.get_polygons(layer=L.POLY[0], datatype=L.POLY[1]), "not")
    out = {"n": [], "p": []}
    for p in sd:
        (x0, y0), (x1, y1) = p.bounding_box()
        out["n" if y1 <= row.WELL_EDGE else "p"].append((x0, x1))
    return out


def fills(n):
    big = max(FILL)
    return (FILL[big],) * (n // big) + (FILL[1],) * (n % big)


def placement(gds_dir, pitch):
    """Row (tap, fills, inv_1, fills, tap) with tap centres `pitch` sites apart and the middle
    between them deepest inside both an n- and a p- source/drain of inv_1."""
    lo, hi = tap_licon(gds_dir)
    middle = row.sites(pitch) / 2 + (lo + hi) / 2
    regions = sd_regions(gds_dir)
    best = None
    for left in range(pitch - TAP.sites - INV.sites + 1):
        x = row.sites(TAP.sites + left)
        depth = min(max(min(middle - x - a, x + b - middle) for a, b in regions[k]) for k in "np")
        if best is None or depth > best[0]:
            best = depth, left
    depth, left = best
    assert depth > 0, f"no site puts the middle {middle} in inv_1's diffusions"
    right = pitch - TAP.sites - INV.sites - left
    return (TAP.name, *fills(left), INV.name, *fills(right), TAP.name), middle


def lu(gds_dir, work, pitch):
    names, middle = placement(gds_dir, pitch)
    gds = compose.array(gds_dir, work / f"lu_{pitch}.gds", names=names, rows=1)
    r = magic_drc.drc(gds, "array", work / f"lu_{pitch}")
    print(f"pitch {pitch} sites ({row.sites(pitch)} um), middle x {middle:.3f}: {r.count} {r.reasons}")
    return r


@pytest.fixture(scope="module")
def limit(gds_dir):
    g = min(grow("ptap_reach"), grow("ntap_reach"))
    lo, hi = tap_licon(gds_dir)
    return int((2 * g + (hi - lo)) / row.SITE_W + 1e-9), g


def test_derivation(limit):
    sites, g = limit
    print(f"grow {g} um (row.LU_GROW {row.LU_GROW}): limit {sites} sites")
    assert g == pytest.approx(row.LU_GROW, abs=1e-9)
    assert sites == row.TAP_PITCH_SITES == spec.load()["row"]["tap_pitch_sites"]


def test_limit_is_clean(gds_dir, work, limit):
    r = lu(gds_dir, work, limit[0])
    assert r.count == 0, r.reasons


def test_one_site_past_fails_latchup(gds_dir, work, limit):
    r = lu(gds_dir, work, limit[0] + 1)
    rules = {w.rsplit("(", 1)[-1].rstrip(")") for w in r.reasons}
    assert rules == {"LU.2", "LU.3"}, r.reasons
