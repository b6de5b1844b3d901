"""After extraction: every flip-flop's (egret.cells.SEQUENTIAL, each case per cell) R+C
extracted netlist follows its model over a random D sequence (spec.yaml flop: seed, cycles,
period; every D/Q transition covered) at every corner, each sample within 10% of the
model's rail, and holds both values through CLK held high and held low flop.idle_cycles
periods each (egret.char.seqfollow).  The same run at spec.yaml's flop.margin (the slowest
model at 1.44 V, -40 C, hd's ss_n40C_1v44: no Liberty is characterized there) is printed
and must follow too.  A run that fails at a characterized corner is a defect of the cell,
not an unmet figure.

Planted, each must fail where it should:
- every flop: CLK and D's labels exchanged in a copy of the layout: LVS fails; exchanged
  back, matches.  A device removed from a copy of the layout (its diffusion under the gate
  cut away, the gate found in the row-generator description): LVS against the hand CDL
  fails (the intact layout matches); the copy's function check is printed at its corners
  and, where CUTS says so, asserted.
- the TGFF's master keeper's clocked nfet (XMN5, CLKD) removed: R+C extracted, it still
  follows the random run but loses Q = 1 while CLK is held high.  That needs LEAK_IDLE
  periods at ss: the dynamic node leaks too slowly for the spec's idle_cycles at any corner
  (see LEAK_IDLE); the intact netlist holds the same LEAK_IDLE.
- the TGFF's master transmission gate's gates on the wrong phases (XMN3 on CLKD, XMP3 on
  CLKB) in a copy of the hand CDL: the function check fails (the hand CDL itself follows).
- the ACFF's slave foot's clocked nfet XMN6 removed: the random run misses samples at
  some point where every flop must follow (the corners and the margin: it only speeds the
  write, and misses at the margin); its adaptive-coupling nfet XMN4 (b1 DB VGND) removed:
  the check at ss is printed only.
- a sample just past 10% of VDD from its rail, in the run and in the hold, either side of
  either rail, is a miss while one just inside is not; a run missing one of the four
  transitions is not covered; fewer than 64 cycles are refused.
The spine's other fault classes (lone licons, DRC islands, W x1.02/0.98) reach the flops
through tests/test_10_drc.py and tests/test_11_lvs.py (their ACTIVE cells)."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from muxfaults import swapped

from egret import layout
from egret.cells import ACFF, SEQUENTIAL, TGFF, Cell
from egret.char import corners as cc, seqfollow as sf
from egret.layout import build, rowgen
from egret.signoff import extract, faults, lvs
from egret.tech import row

EACH = pytest.mark.parametrize("cell", SEQUENTIAL, ids=lambda c: c.name)
TT, SS = (next(c for c in cc.CORNERS if c.model == m) for m in ("tt", "ss"))
MARGIN = sf.margin()
POINTS = [*cc.CORNERS, MARGIN]      # where every flop must follow: the corners and the margin
KEEPER = "XMN5"          # the TGFF's: holds M low (Q = 1) while CLK is high
TGM = ("XMN3", "XMP3")   # the TGFF's master transmission gate: n on CLKB, p on CLKD
# Periods CLK is held high for the keeper fault, at ss: the spec's idle_cycles.  Without XMN5,
# Q = 1 fell after 632 periods in the R+C extracted netlist (334 in the hand CDL, whose
# devices carry no junction area).  Kicked 0.08 V below VGND by the clock edge, the floating
# node rises 31 mV in 10 periods at ss; in 1000 it reaches only 0.13 V at tt and stays below
# 0 at ff: Q holds there.
LEAK_IDLE = int(sf.flop()["idle_cycles"])
JOBS = 2                 # ngspice processes at a time


@dataclass(frozen=True)
class Cut:
    """A device removed from a copy of a flop's layout; its function check runs at
    `corners` with plan `long` (the keeper's: one value held high) or the full one; `misses`:
    the random run misses samples at some of them (True), at none (False), or reported only
    (None).  At `shown` it runs too, printed only (the margin is no characterized corner)."""
    cell: Cell
    dev: str
    corners: tuple
    misses: object
    long: bool = False
    shown: tuple = ()

    @property
    def key(self):
        return f"{self.cell.name}-no_{self.dev}"


# The ACFF's slave foot XMN6 only speeds the write (S and Q are written through XMN5 and
# the inverter too): its absence passes the random run at tt, ss and ff and misses it at the
# margin point, where every flop must follow (test_follows_and_holds).
CUTS = [Cut(TGFF, KEEPER, (SS,), False, long=True),
        Cut(ACFF, "XMN6", tuple(POINTS), True),                       # slave foot, CLK
        Cut(ACFF, "XMN4", (SS,), None)]                        # an adaptive-coupling nfet


def same(desc_net, cdl_net, named):
    """A description's uncontacted net ("_...") is an internal node under a name of its own:
    it stands for any CDL net the description does not name."""
    return desc_net == cdl_net or (desc_net.startswith("_") and cdl_net not in named)


def gate_at(cell, dev, split=row.SPLIT):
    """(x, y) in the channel of the hand CDL's device `dev`, found in the row-generator
    description: the one line with its gate net between its source and drain nets."""
    card = next(x.split() for x in cell.path(".cdl").read_text().splitlines()
                if x.split()[:1] == [dev])
    d, g, s, _, model = card[1:6]
    kind = "p" if "pfet" in model else "n"
    desc = layout.DESCS[cell.family](cell, split)
    strips = getattr(desc, kind)
    named = {n for st in strips for n in st.nets if not n.startswith("_")}
    hits = []
    for strip in strips:
        for k, i in enumerate(strip.lines):
            a, b = strip.nets[k], strip.nets[k + 1]
            if getattr(desc.lines[i], kind) == g and \
                    any(same(a, x, named) and same(b, y, named) for x, y in ((d, s), (s, d))):
                y0, y1 = rowgen.heights(split, kind, strip.w or rowgen.default_w(split, kind))
                hits.append((desc.lines[i].x, round((y0 + y1) / 2, 3)))
    if len(hits) != 1:
        raise KeyError(f"{dev} found {len(hits)} times in {cell.name}'s description")
    return hits[0]


@pytest.fixture(scope="module")
def gds(work):
    """{cell name: its GDS} of every flop."""
    out = build(work / "gds", SEQUENTIAL)
    return {c.name: out / f"{c.name}.gds" for c in SEQUENTIAL}


@pytest.fixture(scope="module")
def cut(gds, work):
    """{Cut.key: a copy of the cell's layout without that device}."""
    return {c.key: faults.remove_gate(gds[c.cell.name], c.cell.name,
                                      work / c.key / f"{c.cell.name}.gds", gate_at(c.cell, c.dev))
            for c in CUTS}


def tgm_swapped(out):
    cdl = swapped(TGFF.path(".cdl"), out / "a.cdl", "CLKB", "CLKD", dev=TGM[0])
    return swapped(cdl, out / f"{TGFF.name}.cdl", "CLKB", "CLKD", dev=TGM[1])


def long_plan(cell):
    return sf.plan(cell, sf.flop(), held=(1,), phases=("high",))


@pytest.fixture(scope="module")
def runs(gds, cut, work):
    """{(what, cell name, corner name): (plan, corner, samples)}: every transient of this
    file, JOBS at a time."""
    ext = {c.name: extract.extract(gds[c.name], c.name, work / c.name / "ext", c)
           for c in SEQUENTIAL}
    jobs = {("ext", c.name, p.name): (c, ext[c.name], p, sf.plan(c))
            for c in SEQUENTIAL for p in POINTS}
    jobs["cdl", TGFF.name, TT.name] = TGFF, TGFF.path(".cdl"), TT, sf.plan(TGFF)
    jobs["tgm_swapped", TGFF.name, TT.name] = (TGFF, tgm_swapped(work / "tgm_swapped"), TT,
                                               sf.plan(TGFF))
    jobs["long", TGFF.name, SS.name] = TGFF, ext[TGFF.name], SS, long_plan(TGFF)
    for c in CUTS:
        net = extract.extract(cut[c.key], c.cell.name, work / c.key / "ext", c.cell)
        pl = long_plan(c.cell) if c.long else sf.plan(c.cell)
        jobs.update({(c.key, c.cell.name, k.name): (c.cell, net, k, pl)
                     for k in (*c.corners, *c.shown)})

    def one(key):
        cell, spice, corner, pl = jobs[key]
        return key, (pl, corner, sf.simulate(cell, spice, corner, work / "_".join(key), pl))
    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, jobs))


@EACH
def test_plan_covers_every_transition(cell):
    pl = sf.plan(cell)
    f = sf.flop()
    assert int(f["cycles"]) >= sf.MIN_CYCLES
    assert sf.transitions(pl) == sf.EVERY
    assert len(pl.samples) == int(f["cycles"]) + 4 * int(f["idle_cycles"])


def run_of(wants):
    return sf.Plan((), (), tuple(sf.Sample(f"run {k}", 0.0, w) for k, w in enumerate(wants)), 0.0)


@pytest.mark.parametrize("wants,covered", [((0, 0, 1, 1, 0), True), ((0, 0, 1, 1), False),
                                           ((0, 1, 0, 1), False), ((1, 1, 1), False)], ids=str)
def test_coverage_limit(wants, covered):
    assert (sf.transitions(run_of(wants)) == sf.EVERY) == covered


@EACH
@pytest.mark.parametrize("cycles,ok", [(sf.MIN_CYCLES, True), (sf.MIN_CYCLES - 1, False)])
def test_cycles_limit(cell, cycles, ok):
    f = {**sf.flop(), "cycles": cycles}
    if ok:
        assert len(sf.plan(cell, f).samples) > cycles
    else:
        with pytest.raises(ValueError):
            sf.plan(cell, f)


def distances(pl, c, got):
    return sf.worst(pl, c, got, "run"), sf.worst(pl, c, got, "hold")


@EACH
@pytest.mark.parametrize("corner", POINTS, ids=lambda c: c.name)
def test_follows_and_holds(runs, cell, corner):
    """At every corner and at the margin (printed as such): the run follows, Q holds."""
    pl, c, got = runs["ext", cell.name, corner.name]
    run, hold = distances(pl, c, got)
    what = "margin, not characterized" if corner is MARGIN else "corner"
    print(f"{cell.name} at {corner.name} ({what}: model {c.model}, {c.vdd} V, {c.temp} C): "
          f"farthest sample from its rail: run {run:.2e} VDD, hold {hold:.2e} VDD")
    assert sf.misses(pl, c, got) == []


def ideal(pl, corner):
    return {i: s.want * corner.vdd for i, s in enumerate(pl.samples)}


# (kind, wanted level, sample in VDD, passes): either side of each rail's 10% limit, and at it
SWINGS = [(k, *case) for k in ("run", "hold") for case in
          [(1, 0.89, False), (1, 0.91, True), (1, 0.90, True), (1, 1.11, False), (1, 1.09, True),
           (0, 0.11, False), (0, 0.09, True), (0, 0.10, True), (0, -0.11, False),
           (0, -0.09, True)]]


@EACH
@pytest.mark.parametrize("corner", POINTS, ids=lambda c: c.name)
@pytest.mark.parametrize("kind,want,level,ok", SWINGS, ids=str)
def test_swing_limit(cell, corner, kind, want, level, ok):
    pl = sf.plan(cell)
    got = ideal(pl, corner)
    assert sf.misses(pl, corner, got) == []
    i = next(i for i, s in enumerate(pl.samples) if s.tag.startswith(kind) and s.want == want)
    got[i] = level * corner.vdd
    assert (sf.misses(pl, corner, got) == []) == ok
    assert sf.SWING == 0.10


@pytest.mark.parametrize("key,fails", [("cdl", False), ("tgm_swapped", True)])
def test_tgm_phase_swap(runs, key, fails):
    pl, c, got = runs[key, TGFF.name, TT.name]
    bad = sf.misses(pl, c, got, "run")
    print(f"{key}: {len(bad)} of {int(sf.flop()['cycles'])} run samples off their rail")
    assert bool(bad) == fails


@pytest.mark.parametrize("key,fails", [("long", False), (f"{TGFF.name}-no_{KEEPER}", True)])
def test_keeper_removed_hold(runs, key, fails):
    """Without XMN5, the run still follows; holding Q = 1 through CLK held high fails."""
    pl, c, got = runs[key, TGFF.name, SS.name]
    bad = sf.misses(pl, c, got, "hold")
    first = bad[0][0].tag if bad else "none"
    print(f"{key} at {SS.name}, {LEAK_IDLE} periods high: {len(bad)} hold misses, first {first}")
    assert sf.misses(pl, c, got, "run") == []
    assert bool(bad) == fails


# LVS: each flop's intact layout (matches) and each cut copy (must not)
LVS = [(c, None) for c in SEQUENTIAL] + [(c.cell, c) for c in CUTS]


@pytest.mark.parametrize("cell,fault", LVS, ids=lambda x: getattr(x, "key", None) or
                         getattr(x, "name", "intact"))
def test_removed_gate_lvs(gds, cut, work, cell, fault):
    src = cut[fault.key] if fault else gds[cell.name]
    d = work / f"lvs_{fault.key if fault else cell.name}"
    r = lvs.lvs(src, cell.name, cell.path(".cdl"), d)
    assert r.match == (fault is None), r.text()[-3000:]


@pytest.mark.parametrize("fault", CUTS, ids=lambda c: c.key)
def test_removed_gate_function(runs, fault):
    """Each cut copy's check at its corners (and its shown points), printed; the random run
    misses samples at some corner where CUTS says it must, at none where it says False, and
    either (reported) where it says None; a shown point never counts."""
    missed = []
    for k in (*fault.corners, *fault.shown):
        pl, c, got = runs[fault.key, fault.cell.name, k.name]
        run, hold = sf.misses(pl, c, got, "run"), sf.misses(pl, c, got, "hold")
        what = "shown only" if k in fault.shown else "margin" if k is MARGIN else "corner"
        print(f"{fault.key} at {k.name} ({what}): {len(run)} of {int(sf.flop()['cycles'])} run "
              f"samples and {len(hold)} of {len([s for s in pl.samples if s.tag[:4] == 'hold'])} "
              f"hold samples off their rail")
        if k in fault.corners:
            missed.append(bool(run))
    if fault.misses is not None:
        assert any(missed) == fault.misses


@EACH
@pytest.mark.parametrize("back", [False, True], ids=["swapped", "swapped_back"])
def test_clk_d_labels(gds, work, cell, back):
    d = work / cell.name / "labels"
    bad = faults.swap_labels(gds[cell.name], cell.name, d / f"{cell.name}.gds", "CLK", "D")
    if back:
        d = work / cell.name / "labels_back"
        bad = faults.swap_labels(bad, cell.name, d / f"{cell.name}.gds", "D", "CLK")
    assert lvs.lvs(bad, cell.name, cell.path(".cdl"), d).match == back
