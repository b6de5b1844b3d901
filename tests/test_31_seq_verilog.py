"""Verilog model of each flip-flop (egret.cells.SEQUENTIAL, every case per cell) against
its tt Liberty.

Two Liberty files per flop: ours (cells/<family>, with the committed model) and a
stand-in, hd's dfxtp_1 group renamed to ours and cut into the scratch folder, whose
negative holds and non-overlapping D rise/fall windows exercise the model's sampling (its
model is generated there).

Checks: the committed model equals the regenerated one; the CLK -> Q path and every
timing-check specparam is the Liberty's at the datasheet point within verilog.TOL (each
planted 0.6 ps off on both sides: fails; 0.4 and 0.5 ps: passes; each table halved in
a Liberty copy: fails; a timing check that does not name its specparam: fails).
Icarus (-gspecify) runs a bench through the model: Q follows D on CLK rising one path
delay late (sampled STEP either side), a D edge STEP inside the setup or hold window of
either D edge, or a CLK pulse STEP shorter than either width, gives x, and STEP outside
gives the value the flop must hold.  Planted on the model, each must fail the bench:
every limit and delay 2 ps off either way, no -gspecify, the notifier cut from Q,
the capture on the falling edge, D captured inverted, and (stand-in, negative holds)
D sampled at the edge itself.
"""
import re
import subprocess

import pytest

from egret import kit
from egret.cells import ROOT, SEQUENTIAL
from egret.char import corners as cc, libparse as lp
from egret.views import verilog

STEP = 0.001       # ns: the model's rounding and Icarus's time precision
SLOT = 10.0        # ns per bench scenario
EDGE_AT = 7.0      # ns into a slot: the CLK rise under test
SETTLE = 1.5       # ns after it: Q settled (longer than any CLK -> Q delay)
FOLLOW = (0, 0, 1, 1, 0, 1, 0)   # D per cycle: every transition 0->0, 0->1, 1->1, 1->0
MOVE = 0.002       # ns: a planted limit or delay moved past the bench's STEP pair
HD_LIB = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
HD_FF = "sky130_fd_sc_hd__dfxtp_1"
EACH = pytest.mark.parametrize("cell", SEQUENTIAL, ids=lambda c: c.name)
CASES = [(c, k) for c in SEQUENTIAL for k in ("committed", "standin")]


def group_span(text, start):
    """(start, end) of the group whose header begins at `start`, braces matched."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return start, k + 1
    raise ValueError("unclosed group")


def standin(work, cell):
    """Liberty folder holding hd's dfxtp_1 group under the cell's name, with hd's header."""
    text = kit.hd(HD_LIB).read_text()
    head = text[:text.index("\n    cell (") + 1]
    s, e = group_span(text, text.index(f'cell ("{HD_FF}")'))
    lib = verilog.lib_file(work / cell.name / "standin", cell)
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(head + "    " + text[s:e].replace(HD_FF, cell.name) + "\n}\n")
    return lib.parent.parent


@pytest.fixture(scope="module", params=CASES, ids=lambda x: f"{x[0].name}-{x[1]}")
def case(request, work):
    """(cell, Liberty folder, model text) of each flop, committed and stand-in."""
    cell, kind = request.param
    if kind == "committed":
        views = ROOT / "cells"
        return cell, views, (views / cell.family / f"{cell.name}.v").read_text()
    libdir = standin(work, cell)
    (v,) = verilog.build(work / cell.name / "standin_v", libdir=libdir, cells=[cell])
    return cell, libdir, v.read_text()


@EACH
def test_committed_equals_regenerated(work, cell):
    views = ROOT / "cells"
    (fresh,) = verilog.build(work / cell.name / "v", libdir=views, cells=[cell])
    assert (views / cell.family / f"{cell.name}.v").read_text() == fresh.read_text()


# -- numbers -----------------------------------------------------------------------------

def test_numbers_are_the_liberty(case):
    cell, libdir, text = case
    got = verilog.written(text)
    assert set(got) == {"path", *verilog.CHECKS}
    assert verilog.flop_mismatches(cell, text, libdir) == []


def moved(text, name, i, ps):
    """`text` with delay i of the path, or specparam `name`, set to the written value
    + ps (15 decimals)."""
    if name == "path":
        m = verilog.EDGE.search(text)
        d = [float(x) for x in m[4].split(",")]
        d[i] += ps * 1e-3
        new = m[0][:m.start(4) - m.start(0)] + ", ".join(f"{x:.15f}" for x in d) + ");"
        return text.replace(m[0], new)
    m = re.search(rf"\b{name} = (-?[\d.]+)", text)
    return text[:m.start(1)] + f"{float(m[1]) + ps * 1e-3:.15f}" + text[m.end(1):]


def unrounded(text, want):
    """`text` with every figure the Liberty's own (15 decimals), not the rounded one."""
    for k, v in want.items():
        for i, x in enumerate(v if k == "path" else (v,)):
            got = verilog.written(text)[k]
            text = moved(text, k, i, (x - (got[i] if k == "path" else got)) * 1e3)
    return text


FIGURES = [("path", 0), ("path", 1)] + [(k, 0) for k in verilog.CHECKS]


@pytest.mark.parametrize("ps,ok", [(0.6, False), (-0.6, False), (0.4, True), (-0.4, True),
                                   (0.5, True), (-0.5, True)], ids=str)
def test_number_limit(case, ps, ok):
    """Planted: each figure in turn set to the Liberty's (unrounded) +- ps; only that one
    is reported, and only past TOL."""
    assert verilog.TOL == 0.5e-3
    cell, libdir, text = case
    exact = unrounded(text, verilog.flop(cell, libdir))
    assert verilog.flop_mismatches(cell, exact, libdir) == []
    for name, i in FIGURES:
        bad = verilog.flop_mismatches(cell, moved(exact, name, i, ps), libdir)
        assert [b[0] for b in bad] == ([] if ok else [name]), (name, i, bad)


TABLES = [("Q", "rising_edge", "cell_rise", "path"), ("Q", "rising_edge", "cell_fall", "path")]
TABLES += [("D" if p == "data" else "CLK", kind, table, name)
           for name, (p, kind, table) in verilog.CHECKS.items()]


def halved(text, pin, kind, table):
    """Liberty text with `table` of `pin`'s timing group `kind` halved."""
    s, e = group_span(text, text.index(f'pin ("{pin}")'))
    body = text[s:e]
    for m in re.finditer(r"timing \(\) \{", body):
        g0, g1 = group_span(body, m.start())
        grp = body[g0:g1]
        if f'timing_type : "{kind}";' in grp:
            a = grp.index("values(", grp.index(f"{table} ("))
            b = grp.index(");", a)
            vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                          lambda x: f"{float(x[0]) / 2:.10g}", grp[a + 7:b])
            grp = grp[:a + 7] + vals + grp[b:]
            return text[:s] + body[:g0] + grp + body[g1:] + text[e:]
    raise KeyError((pin, kind, table))


@pytest.mark.parametrize("pin,kind,table,name", TABLES, ids=lambda x: str(x))
def test_halved_table_fails(case, work, pin, kind, table, name):
    """Planted: one table halved in a copy of the Liberty; the model no longer matches,
    at that figure only."""
    cell, libdir, text = case
    alt = work / cell.name / "halved" / f"{kind}_{table}"
    lib = verilog.lib_file(alt, cell)
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(halved(verilog.lib_file(libdir, cell).read_text(), pin, kind, table))
    assert [b[0] for b in verilog.flop_mismatches(cell, text, alt)] == [name]


@pytest.mark.parametrize("check", ["$setuphold(posedge CLK, posedge D",
                                   "$setuphold(posedge CLK, negedge D",
                                   "$width(posedge CLK", "$width(negedge CLK"])
def test_check_without_its_specparam_fails(case, check):
    """Planted: a timing check with a number where its specparam belongs."""
    cell, libdir, text = case
    line = next(x for x in text.splitlines() if check in x)
    bad = text.replace(line, re.sub(r"(setup|hold|width)_\w+", "0.1", line, count=1))
    assert bad != text and verilog.flop_mismatches(cell, bad, libdir) != []


def test_second_path_fails(case):
    """Planted: the CLK -> Q path written twice."""
    cell, libdir, text = case
    line = verilog.EDGE.search(text)[0]
    bad = text.replace(line, line + "\n" + line.strip())
    assert [b[0] for b in verilog.flop_mismatches(cell, bad, libdir)] == ["path"]


# -- Icarus ------------------------------------------------------------------------------

class Bench:
    """Events and samples of one bench, times in ps (integers: no rounding drift)."""

    def __init__(self, f):
        self.f, self.events, self.samples, self.slot = f, [], [], 0

    @staticmethod
    def ps(ns):
        return round(ns * 1000)

    def at(self, t, stmt):
        self.events.append((self.ps(self.t0 + t), stmt))

    def expect(self, t, tag, value):
        self.samples.append((self.ps(self.t0 + t), f"{self.slot} {tag}", value))

    def begin(self, prime=None, d=None):
        """A new slot; prime: Q captured by a clean CLK rise at 2 ns; d: D from 4.5 ns."""
        self.slot += 1
        self.t0 = self.slot * SLOT
        if prime is not None:
            self.at(0.5, f"D = {prime};")
            self.at(2.0, "CLK = 1;")
            self.at(4.0, "CLK = 0;")
            self.expect(3.5, "primed", str(prime))
        if d is not None:
            self.at(4.5, f"D = {d};")

    def follow(self):
        """Q takes each D one path delay (rise or fall) after the CLK rise."""
        rise, fall = self.f["path"]
        q = None
        for v in FOLLOW:
            self.begin()
            self.at(0.5, f"D = {v};")
            self.at(EDGE_AT, "CLK = 1;")
            self.at(EDGE_AT + 2, "CLK = 0;")
            if q is not None:
                d = (rise if v else fall) if v != q else max(rise, fall)
                self.expect(EDGE_AT + d - STEP, "before", str(q))
                self.expect(EDGE_AT + d + STEP, "after", str(v))
            self.expect(EDGE_AT + SETTLE, "settled", str(v))
            q = v

    def data_edge(self, check, edge, inside):
        """D's `edge` (rise/fall) STEP inside or outside its setup or hold window."""
        new = 1 if edge == "rise" else 0
        limit = self.f[f"{check}_{edge}"]
        if check == "setup":        # Q held 1-new; D reaches new just before / in the window
            self.begin(prime=1 - new, d=1 - new)
            t, keep = EDGE_AT - limit + (STEP if inside else -STEP), new
        else:                       # Q held new; D is 1-new at the rise, new just after
            self.begin(prime=new, d=1 - new)
            t, keep = EDGE_AT + limit + (-STEP if inside else STEP), 1 - new
        self.at(t, f"D = {new};")
        self.at(EDGE_AT, "CLK = 1;")
        self.at(EDGE_AT + 2, "CLK = 0;")
        self.expect(EDGE_AT + SETTLE, f"{check} {edge} {'in' if inside else 'out'}",
                    "x" if inside else str(keep))

    def pulse(self, level, inside):
        """A CLK pulse STEP shorter (x) or longer (Q takes D = 1) than its width."""
        w = self.f[f"width_{level}"] + (-STEP if inside else STEP)
        if level == "high":
            self.begin(prime=0, d=1)
            self.at(EDGE_AT, "CLK = 1;")
            self.at(EDGE_AT + w, "CLK = 0;")
        else:                       # the low pulse ends at the rise under test
            self.begin(d=1)
            self.at(0.5, "D = 0;")
            self.at(2.0, "CLK = 1;")
            self.expect(3.5, "primed", "0")
            self.at(EDGE_AT - w, "CLK = 0;")
            self.at(EDGE_AT, "CLK = 1;")
            self.at(EDGE_AT + 2, "CLK = 0;")
        self.expect(EDGE_AT + SETTLE, f"width {level} {'in' if inside else 'out'}",
                    "x" if inside else "1")

    def text(self, name):
        lines = ["`timescale 1ns / 1ps", "module tb;", "  reg CLK, D;", "  wire Q;",
                 f"  {name} dut (.CLK(CLK), .D(D), .Q(Q));", "  initial begin",
                 "    CLK = 0; D = 0;"]
        now = 0
        todo = sorted([(t, 0, s) for t, s in self.events] +
                      [(t, 1, f'$display("R {tag} %b", Q);') for t, tag, _ in self.samples])
        for t, _, stmt in todo:
            lines.append(f"    #{(t - now) / 1000:.3f} {stmt}")
            now = t
        return "\n".join(lines + ["  end", "endmodule", ""])


def bench(cell, libdir):
    """(testbench text, expected lines) from the Liberty's figures as the model rounds them."""
    f = {k: (tuple(round(x, 3) for x in v) if k == "path" else round(v, 3))
         for k, v in verilog.flop(cell, libdir).items()}
    b = Bench(f)
    b.follow()
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for inside in (True, False):
                b.data_edge(check, edge, inside)
    for level in ("high", "low"):
        for inside in (True, False):
            b.pulse(level, inside)
    return b.text(cell.name), [f"R {tag} {v}" for _, tag, v in sorted(b.samples)]


def sim(cell, libdir, text, work, flags=("-gspecify",)):
    """[(expected, got)] lines of the bench that differ (empty: the model passes)."""
    d = work / cell.name / "iv"
    d.mkdir(parents=True, exist_ok=True)
    tb, want = bench(cell, libdir)
    (d / "tb.v").write_text(tb)
    (d / "model.v").write_text(text)
    exe = d / "tb.vvp"
    subprocess.run(["iverilog", *flags, "-o", str(exe), str(d / "tb.v"), str(d / "model.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    got = [ln.strip() for ln in out.stdout.splitlines() if ln.startswith("R ")]
    assert len(got) == len(want), (len(got), len(want))
    return [(w, g) for w, g in zip(want, got) if w != g]


def test_iverilog_follows_and_flags_violations(case, work):
    cell, libdir, text = case
    assert sim(cell, libdir, text, work) == []


@pytest.mark.parametrize("name,i", FIGURES, ids=lambda x: str(x))
@pytest.mark.parametrize("sign", [1, -1], ids=["later", "earlier"])
def test_iverilog_moved_figure_fails(case, work, name, i, sign):
    """Planted: one path delay or limit MOVE ns off; the bench sees it."""
    cell, libdir, text = case
    assert sim(cell, libdir, moved(text, name, i, sign * MOVE * 1e3), work) != []


def test_iverilog_without_specify_fails(case, work):
    cell, libdir, text = case
    assert sim(cell, libdir, text, work, flags=()) != []


@pytest.mark.parametrize("old,new", [
    ("    always @(notifier) IQ <= 1'bx;\n", ""),                  # notifier cut from Q
    ("    always @(posedge CLK) begin", "    always @(negedge CLK) begin"),
    ("        IQ <= sample;", "        IQ <= ~sample;"),
], ids=["notifier_cut", "falling_edge", "inverted"])
def test_iverilog_planted_model_fails(case, work, old, new):
    cell, libdir, text = case
    assert text.count(old) == 1
    assert sim(cell, libdir, text.replace(old, new), work) != []


@EACH
def test_iverilog_sampling_at_the_edge_fails(work, cell):
    """Planted on the stand-in (holds below 0): D taken as it is at the CLK rise, so a D
    change just after a negative hold is captured; the bench sees it."""
    libdir = standin(work, cell)
    f = verilog.flop(cell, libdir)
    assert min(f["hold_rise"], f["hold_fall"]) < 0
    (v,) = verilog.build(work / cell.name / "edge_v", libdir=libdir, cells=[cell])
    text = v.read_text()
    old = "            if (!done) sample = was[k];"
    assert text.count(old) == 1
    assert sim(cell, libdir, text.replace(old, ""), work) != []


def test_power_pins_compile(case, work):
    cell, libdir, text = case
    d = work / cell.name
    d.mkdir(parents=True, exist_ok=True)
    (d / "pp.v").write_text(text)
    subprocess.run(["iverilog", "-gspecify", "-DUSE_POWER_PINS", "-o", str(d / "pp.vvp"),
                    str(d / "pp.v")], check=True, capture_output=True, text=True)


# -- the model's limits of form and its 1-D lookup -----------------------------------------

@EACH
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("setup,hold,ok", [(0.0, 0.05, False), (0.001, 0.05, True),
                                           (0.05, -0.05, False), (0.05, -0.049, True)],
                         ids=["setup0", "setup1ps", "window0", "window1ps"])
def test_sample_point_limits(work, cell, edge, setup, hold, ok):
    """The model samples at or before the CLK rise: a D window with setup <= 0 or
    setup + hold <= 0 is refused, one 1 ps inside is written."""
    f = {k: round(v, 3) if k != "path" else v
         for k, v in verilog.flop(cell, standin(work, cell)).items()}
    f[f"setup_{edge}"], f[f"hold_{edge}"] = setup, hold
    if ok:
        assert verilog.sampled(f) is f
    else:
        with pytest.raises(ValueError):
            verilog.sampled(f)


def one_d(work, cell, values=None):
    """The stand-in's min_pulse_width rise_constraint group (its values replaced)."""
    c = lp.cell(lp.read(verilog.lib_file(standin(work, cell), cell)), cell.name)
    g = verilog.arc(c.one("pin", "CLK"), "min_pulse_width", "CLK").one("rise_constraint")
    if values is not None:
        g.attrs["values"] = [", ".join(str(v) for v in values)]
    return g


@EACH
def test_one_d_lookup(work, cell):
    """point() of a 1-D table is the straight line through the two index points around
    VIEW_SLEW (computed here); planted: the upper point of that segment moved changes it,
    a point outside the segment does not."""
    g = one_d(work, cell)
    xs, ys = lp.floats(g.attrs["index_1"][0]), lp.floats(g.attrs["values"][0])
    k = max(i for i in range(len(xs) - 1) if xs[i] <= cc.VIEW_SLEW)
    want = ys[k] + (cc.VIEW_SLEW - xs[k]) * (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    assert verilog.point(g) == pytest.approx(want, rel=1e-12)
    for i, same in ((k + 1, False), (k + 2, True)):
        if i < len(ys):
            alt = [y + 0.1 * (n == i) for n, y in enumerate(ys)]
            got = verilog.point(one_d(work, cell, alt))
            assert (got == pytest.approx(want, rel=1e-12)) == same
