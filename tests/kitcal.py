"""The kit's side of a calibration (tests/test_19b_calibration.py, test_19c): one hd
cell's subckt and its Liberty cell group cut into a scratch folder, the header's corner,
index points, and planted copies.  The kit's files are read only; copies stay in build/."""
import re

from egret import kit
from egret.char import libparse as lp

import libplant as plant


def kit_lib(corner):
    return kit.hd(f"lib/sky130_fd_sc_hd__{corner}.lib")


def cut_spice(name, work):
    """The kit's netlist of hd cell `name` alone (libs.ref/.../spice)."""
    text = kit.hd("spice/sky130_fd_sc_hd.spice").read_text()
    m = re.search(rf"^\.subckt {name} .*?^\.ends\b", text, re.M | re.S | re.I)
    spice = work / f"{name}.spice"
    spice.write_text(m[0] + "\n")
    return spice


def cut_lib(name, corner, work):
    """hd's Liberty at `corner` holding its header and cell `name` only."""
    path = work / f"{name}__{corner}.lib"
    path.write_text(plant.one_cell(kit_lib(corner).read_text(), name))
    return path


def header_misses(lib, corner):
    """[(attribute, None)] where the Liberty's header does not state `corner`."""
    oc = lib.one("operating_conditions", corner.name)
    bad = []
    for name, got, want in (("nom_temperature", lib.attrs["nom_temperature"], corner.temp),
                            ("temperature", oc.attrs["temperature"], corner.temp),
                            ("nom_voltage", lib.attrs["nom_voltage"], corner.vdd)):
        if abs(float(got) - want) > 1e-9:
            bad.append((name, None))
    return bad


def on_grid(index, x):
    """Position of x in a table index (hd writes its power index with 2 more digits)."""
    near = [n for n, v in enumerate(index) if abs(v - x) <= 1e-5 * x]
    return near[0] if near else None


def planted(work, name, text):
    p = work / "planted" / f"{name}.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def _close(text, i):
    """Index just past the brace that closes the one opened at text[i]."""
    depth = 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return i


def pin_span(text, pin):
    """(start, end) of pin `pin`'s group in a one-cell Liberty text."""
    a = text.index(f'pin ("{pin}")')
    return a, _close(text, text.index("{", a))


def group_span(text, pin, kind, n):
    """(start, end) of the n-th `kind` group (timing, internal_power) of pin `pin` in a
    one-cell Liberty text, so that libplant's edits can act on that group alone."""
    a, end = pin_span(text, pin)
    starts = [m.start() for m in re.finditer(rf"\b{kind} \(\) \{{", text[a:end])]
    s = a + starts[n]
    return s, _close(text, text.index("{", s))


def in_group(text, span, edit):
    """`text` with `edit` (a function of text) applied to the span's part only."""
    s, e = span
    return text[:s] + edit(text[s:e]) + text[e:]


def index_of(lib_path, cellname, out):
    """(slews, loads) of the first internal_power table of output `out`: external loads."""
    pin = lp.cell(lp.read(lib_path), cellname).one("pin", out)
    t = lp.table(pin.find("internal_power")[0].groups[0])
    return t.index_1, t.index_2
