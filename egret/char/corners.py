"""What characterization measures at: corners, table indices and thresholds.

Thresholds (hd's): delays from 50% of the input to 50% of the output; transitions
are the 20%-80% time of the output, reported unscaled; the input ramp is linear
with the same 20%-80% slew, so rail to rail it takes slew / 0.6.
"""
from dataclasses import dataclass

from egret import spec

DELAY_PCT = 50.0
SLEW_LO_PCT = 20.0
SLEW_HI_PCT = 80.0
RAMP = (SLEW_HI_PCT - SLEW_LO_PCT) / 100     # 20-80 part of a full ramp


@dataclass(frozen=True)
class Corner:
    name: str
    model: str      # section of sky130.lib.spice
    vdd: float      # V
    temp: float     # C


CORNERS = tuple(Corner(n, c["model"], float(c["vdd"]), float(c["temp"]))
                for n, c in spec.corners().items())
BY_NAME = {c.name: c for c in CORNERS}


def geom(lo, hi, n):
    """n points lo..hi evenly spaced in log, rounded to 3 significant digits."""
    k = (hi / lo) ** (1 / (n - 1))
    return tuple(float(f"{lo * k ** i:.3g}") for i in range(n))


# For a 1x cell: hd's ranges of input slew (ns) and output load (pF), 8 x 8.  hd's 7 x 7
# spacing left bilinear lookup 5.1-5.5% off a simulation between index points at ff
# (inv_1 cell_fall); 8 points per axis bring the worst to 3.5%.
SLEWS = geom(0.01, 1.5, 8)
LOADS = geom(0.0005, 0.1, 8)
MAX_TRANSITION = float(spec.load()["liberty"]["max_transition"])
assert MAX_TRANSITION == SLEWS[-1], "the slew index must end at max_transition"

# The point the Verilog specify block and the datasheet read the tables at:
# a 50 ps input slew into about two inv_1 inputs and a short wire.
VIEW_CORNER = "tt_025C_1v80"
VIEW_SLEW = 0.05     # ns
VIEW_LOAD = 0.005    # pF
