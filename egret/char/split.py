"""Row split sweep: which nfet/pfet widths make inv_1 closest to hd inv_1.

Each candidate split that fits the row's vertical budget gets inv_1 and tap_1 drawn with
it, Magic drc(full) on tap | inv_1 | tap (a candidate with any error is out), Magic R+C
extraction, and one ngspice deck per corner in which our inv_1 and hd inv_1 -- extracted
from the kit's own layout by the same recipe, measured only -- see the same input ramp
(the datasheet's slew) into the same load.  The 8 ratios ours / hd: delay and transition,
output rise and fall, tt and ss.  The split with the smallest worst ratio wins.

`python -m egret.char.split` runs the sweep and writes cells/inv/row_split.md.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from egret import kit, layout
from egret.cells import BY_NAME, ROOT, TAP, Cell
from egret.char import corners as cc
from egret.char.bench import SPICEINIT
from egret.layout import gds
from egret.signoff import compose, extract, magic_drc, xor
from egret.tech import row

INV = BY_NAME["egret_sc__inv_1"]
HD = Cell("sky130_fd_sc_hd__inv_1", "inv", 0, ("A",), ("Y",), {"Y": "!A"})
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# Coarse where the answer is not, fine along the budget's edge (nfet + pfet <= 1.26 um)
NFETS = (0.36, 0.42, 0.50, 0.56, 0.58, 0.59, 0.60, 0.62)
PFETS = (0.64, 0.66, 0.67, 0.68, 0.70, 0.75)
GOAL = 1.15
REPORT = INV.dir / "row_split.md"
RUN = ROOT / "build" / "split"
FIGS = ("delay_rise", "delay_fall", "tran_rise", "tran_fall")
T1 = 0.2e-9          # s, input rises; falls at T1 + TW
TW = 1.0e-9


@dataclass
class Outcome:
    split: row.Split
    drc: int                       # Magic errors between taps
    ratios: dict = None            # (corner, figure) -> ours / hd

    @property
    def worst(self):
        return max(self.ratios.values()) if self.ratios else None


def candidates():
    return [row.Split(n, p) for n in NFETS for p in PFETS if row.Split(n, p).fits()]


def tag(split):
    return f"n{round(split.nfet_w * 1000)}_p{round(split.pfet_w * 1000)}"


def draw(split, out):
    """inv_1 and tap_1 GDS of one split in `out`."""
    out.mkdir(parents=True, exist_ok=True)
    for c in (INV, TAP):
        gds.write(layout.GENERATORS[c.family](c, split), out / f"{c.name}.gds")
    return out


def hd_netlist(work):
    kit_gds = xor.kit_cell(HD.name, work / f"{HD.name}.gds")
    return extract.extract(kit_gds, HD.name, work / "extract", HD)


def deck(ours, hd, corner):
    """Both inverters on one input ramp; measures in seconds, echoed as `M name value`."""
    vdd, ramp = corner.vdd, cc.VIEW_SLEW * 1e-9 / cc.RAMP
    lo, mid, hi = (vdd * p / 100 for p in (cc.SLEW_LO_PCT, cc.DELAY_PCT, cc.SLEW_HI_PCT))
    t2 = T1 + TW
    lines = [f"* row split: {INV.name} vs {HD.name} at {corner.name}",
             f'.lib "{kit.models()}" {corner.model}', f'.include "{ours}"', f'.include "{hd}"',
             f".temp {corner.temp}", f"Vpwr vpwr 0 {vdd}",
             f"Vin a 0 PWL(0 0 {T1} 0 {T1 + ramp} {vdd} {t2} {vdd} {t2 + ramp} 0)"]
    for k, name in ((1, INV.name), (2, HD.name)):
        lines += [f"X{k} a 0 0 vpwr vpwr y{k} {name}", f"C{k} y{k} 0 {cc.VIEW_LOAD * 1e-12}"]
    ctl = [".control", f"tran 0.1p {t2 + TW}"]
    for k in (1, 2):
        y = f"v(y{k})"
        ctl += [f"meas tran delay_fall{k} trig v(a) val={mid} rise=1 targ {y} val={mid} fall=1",
                f"meas tran delay_rise{k} trig v(a) val={mid} fall=1 targ {y} val={mid} rise=1",
                f"meas tran tran_fall{k} trig {y} val={hi} fall=1 targ {y} val={lo} fall=1",
                f"meas tran tran_rise{k} trig {y} val={lo} rise=1 targ {y} val={hi} rise=1"]
        ctl += [f'echo "M {f}{k} $&{f}{k}"' for f in FIGS]
    return lines + ctl + ["quit", ".endc", ".end"]


def simulate(ours, hd, corner, work):
    """{(figure, 1 ours | 2 hd): seconds}."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    sp = work / f"{corner.name}.sp"
    sp.write_text("\n".join(deck(Path(ours).resolve(), Path(hd).resolve(), corner)) + "\n")
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=work, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (work / f"{corner.name}.log").write_text(p.stdout + p.stderr)
    got = {(m[1], int(m[2])): float(m[3])
           for m in re.finditer(r"^M (\w+?)([12]) (\S+)$", p.stdout, re.M)}
    if p.returncode or len(got) != 2 * len(FIGS):
        raise RuntimeError(f"split bench {sp} gave {len(got)} measures, see its log")
    return got


def ratios(ours, hd, work):
    out = {}
    for name in CORNERS:
        got = simulate(ours, hd, cc.BY_NAME[name], work / name)
        out.update({(name, f): got[(f, 1)] / got[(f, 2)] for f in FIGS})
    return out


def evaluate(split, hd, work):
    d = draw(split, work / tag(split))
    sandwich = compose.sandwich(INV.name, d, d / "sandwich.gds")
    errors = magic_drc.drc(sandwich, f"sandwich_{INV.name}", d / "drc").count
    res = Outcome(split, errors)
    if errors == 0:
        spice = extract.extract(d / f"{INV.name}.gds", INV.name, d / "extract", INV)
        res.ratios = ratios(spice, hd, d / "sim")
    return res


def sweep(work=RUN, jobs=2, splits=None):
    work = Path(work).resolve()
    hd = hd_netlist(work / "hd")
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda s: evaluate(s, hd, work), splits or candidates()))


def best(outcomes):
    return min((o for o in outcomes if o.ratios), key=lambda o: o.worst)


def report(outcomes):
    pick = best(outcomes)
    cols = [(c, f) for c in CORNERS for f in FIGS]
    head = " | ".join(f"{c.split('_')[0]} {f.replace('_', ' ')}" for c, f in cols)
    lines = [f"# Row split sweep: {INV.name} against {HD.name}", "",
             "Written by `python -m egret.char.split`; do not edit.", "",
             f"Each candidate: inv_1 drawn with nfet W / pfet W (um), Magic drc(full) between taps, "
             f"Magic R+C extraction, and one ngspice deck per corner holding it and hd inv_1 "
             f"(R+C-extracted from the kit's layout by the same recipe) on the same input ramp: "
             f"slew {cc.VIEW_SLEW} ns (20-80), load {cc.VIEW_LOAD} pF, delay 50%-50%, transition "
             f"20-80%.  Ratio = ours / hd; goal: every ratio <= {GOAL}.", "",
             f"| nfet W | pfet W | DRC | {head} | worst |",
             "|---:|---:|---:|" + "---:|" * (len(cols) + 1)]
    for o in outcomes:
        vals = [f"{o.ratios[k]:.3f}" for k in cols] if o.ratios else ["-"] * len(cols)
        worst = f"{o.worst:.3f}" if o.ratios else "-"
        mark = " **chosen**" if o is pick else ""
        lines.append(f"| {o.split.nfet_w:.2f} | {o.split.pfet_w:.2f} | {o.drc} | "
                     + " | ".join(vals) + f" | {worst}{mark} |")
    lines += ["", f"Chosen: nfet {pick.split.nfet_w:.2f} um, pfet {pick.split.pfet_w:.2f} um, "
              f"worst ratio {pick.worst:.3f} "
              f"({'meets' if pick.worst <= GOAL else 'misses'} the goal of {GOAL}).", ""]
    return "\n".join(lines)


def parse(text):
    """{(nfet W, pfet W): [ratios in column order] or None} from a report."""
    out = {}
    for m in re.finditer(r"^\| (\d\.\d\d) \| (\d\.\d\d) \| (\d+) \| (.*) \|$", text, re.M):
        cells = [c.strip().replace(" **chosen**", "") for c in m[4].split("|")]
        out[(float(m[1]), float(m[2]))] = None if cells[0] == "-" else [float(c) for c in cells]
    return out


if __name__ == "__main__":
    res = sweep()
    REPORT.write_text(report(res))
    print(report(res))
