"""Verilog model and datasheet of every logic cell, against the committed Liberty.

The model: committed equals regenerated; every specify delay is the tt Liberty's at the
datasheet point within verilog.TOL, each delay of each path form (plain, `if`, six
values) planted just past the limit on both sides; Icarus (-gspecify) takes every input
state and every single-input change through the model, and sees the Liberty's
`function` and `three_state` (z) settled, and each change of the output one specify
delay late.  Planted: a wrong function, a missing `if` path, a z that is not, the
enable/disable delays dropped, no -gspecify.  The datasheet: committed equals
regenerated, and one from another Liberty differs.
"""
import re
import subprocess

import pytest

from egret.cells import BY_NAME, CELLS, ROOT
from egret.char import libparse as lp
from egret.char.logic import evaluate, states
from egret.views import datasheet, verilog

LOGIC = [c for c in CELLS if c.logic]
SHEETS = [c for c in LOGIC if c.hd_peer]
MUX = BY_NAME["egret_sc__mux2_1"]
EINV = BY_NAME["egret_sc__einvp_1"]
STEP = 0.001    # ns: sample 1 ps either side of each specify delay
SETTLE = 5      # ns between changes: longer than any specify delay
# Which of a path's delays an output change takes (IEEE 1364: 2 or 6 delays).
TAKES = {2: {"01": 0, "0z": 0, "z1": 0, "10": 1, "1z": 1, "z0": 1},
         6: {"01": 0, "10": 1, "0z": 2, "z1": 3, "1z": 4, "z0": 5}}
by_name = pytest.mark.parametrize("c", LOGIC, ids=lambda c: c.name)


@pytest.fixture(scope="module")
def views():
    """The committed views: <family>/<cell>.v, .md and the Liberty they are written from."""
    return ROOT / "cells"


def model_file(views, c, suffix=".v"):
    return views / c.family / f"{c.name}{suffix}"


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_committed_equals_regenerated(views, work, c):
    fresh = verilog.build(work / "v", libdir=views, cells=[c])
    assert [model_file(views, c).read_text()] == [p.read_text() for p in fresh]


@by_name
def test_delays_are_the_liberty(views, c):
    text = model_file(views, c).read_text()
    assert verilog.specify(text) and verilog.mismatches(c, text, views) == []


def moved(text, key, d):
    """`text` with specify path `key` written with delays d (ns, 15 decimals)."""
    cond, p, o = key
    head = f"if ({cond}) " if cond else ""
    line = f"{head}({p} => {o}) = ({', '.join(f'{x:.15f}' for x in d)});"
    out, n = verilog.SPEC.subn(lambda m: m[0] if (m[1] or "", m[2], m[3]) != key
                               else m[0][:len(m[0]) - len(m[0].lstrip())] + line, text)
    assert out.count(line) == 1, key
    return out


@by_name
@pytest.mark.parametrize("ps,ok", [(0.6, False), (-0.6, False), (0.4, True), (-0.4, True),
                                   (0.5, True), (-0.5, True)], ids=str)
def test_specify_limit(views, c, ps, ok):
    """Planted on the model: each delay of each path in turn set to the Liberty's
    (not the rounded one) +- ps; only that path is reported, and only past TOL."""
    assert verilog.TOL == 0.5e-3
    text = model_file(views, c).read_text()
    want = verilog.delays(c, views)
    for key, d in want.items():
        for i in range(len(d)):
            new = tuple(x + ps * 1e-3 * (n == i) for n, x in enumerate(d))
            bad = verilog.mismatches(c, moved(text, key, new), views)
            assert [b[0] for b in bad] == ([] if ok else [key]), (key, i, bad)


# -- Icarus ------------------------------------------------------------------------------

def liberty_out(views, c):
    """{out: state -> '0' | '1' | 'z'} from the Liberty's function and three_state."""
    cell = lp.cell(lp.read(verilog.lib_file(views, c)), c.name)
    out = {}
    for o in c.outputs:
        a = cell.one("pin", o).attrs

        def value(st, a=a):
            if "three_state" in a and evaluate(a["three_state"], st):
                return "z"
            return str(evaluate(a["function"], st))
        out[o] = value
    return out


def applies(cond, st):
    return not cond or evaluate(cond.replace("~", "!"), st)


def expected_delay(paths, pin, out, st, change):
    """The Liberty's delay (ns, as the model rounds it) of output change `change` ('01',
    'z0', ...) when `pin` flips from state st: the one path whose condition holds."""
    got = [d for (cond, p, o), d in paths.items() if p == pin and o == out and applies(cond, st)]
    assert len(got) == 1, (pin, out, st, got)
    d = got[0]
    return float(f"{d[TAKES[len(d)][change]]:.3f}")


def bench(c, views):
    """(testbench text, expected lines): every state settled, then each single-input
    change sampled STEP before and after the Liberty's delay of the output's change."""
    (o,) = c.outputs
    fn, paths = liberty_out(views, c)[o], verilog.delays(c, views)
    conn = ", ".join(f".{p}({p})" for p in (*c.inputs, o))
    lines = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(c.inputs)};",
             f"  wire {o};", f"  {c.name} dut ({conn});", "  initial begin"]
    want = []

    def sample(delay, tag, value):
        lines.append(f'    #{delay:.3f} $display("R {tag} %b", {o});')
        want.append(f"R {tag} {value}")

    for k, st in enumerate(states(c.inputs)):
        for p in c.inputs:
            lines.append("    " + " ".join(f"{q} = {v};" for q, v in st.items()))
            sample(SETTLE, f"{k} settled", fn(st))
            new = {**st, p: 1 - st[p]}
            lines.append(f"    {p} = {new[p]};")
            a, b = fn(st), fn(new)
            if a == b:
                sample(SETTLE, f"{k} {p} unchanged", b)
                continue
            d = expected_delay(paths, p, o, st, a + b)
            sample(d - STEP, f"{k} {p} before", a)
            sample(2 * STEP, f"{k} {p} after", b)
            lines.append(f"    #{SETTLE - d - STEP:.3f};")
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines), want


def sim(c, views, work, model_text=None, flags=("-gspecify",)):
    """[(expected, got)] lines of the bench that differ (empty: the model passes)."""
    d = work / "iv" / c.name
    d.mkdir(parents=True, exist_ok=True)
    tb, want = bench(c, views)
    (d / "tb.v").write_text(tb)
    model = d / "model.v"
    model.write_text(model_text if model_text is not None else model_file(views, c).read_text())
    exe = d / "tb.vvp"
    subprocess.run(["iverilog", *flags, "-o", str(exe), str(d / "tb.v"), str(model)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    got = [ln.strip() for ln in out.stdout.splitlines() if ln.startswith("R ")]
    assert len(got) == len(want), (len(got), len(want))
    return [(w, g) for w, g in zip(want, got) if w != g]


@by_name
def test_iverilog_function_and_delays(c, views, work):
    assert sim(c, views, work) == []


@by_name
def test_iverilog_without_specify_shows_no_delay(c, views, work):
    """Planted fault: without -gspecify the delays are lost and the bench sees it."""
    assert sim(c, views, work, flags=()) != []


@by_name
def test_iverilog_wrong_function_fails(c, views, work):
    """Planted fault: each output's function negated."""
    text = model_file(views, c).read_text()
    for o in c.outputs:
        fn = verilog.expr(c.function[o])
        bad = text.replace(f" {fn};", f" ~({fn});", 1)
        assert bad != text
        assert sim(c, views, work, bad) != []


@pytest.mark.parametrize("cond", ["~A0 & A1", "A0 & ~A1"])
def test_iverilog_missing_conditional_path_fails(views, work, cond):
    """Planted fault: one of mux2's `if (...) (S => X)` paths deleted; the model check
    and the bench both see it."""
    text = model_file(views, MUX).read_text()
    line = re.compile(rf"^\s*if \({re.escape(cond)}\) \(S => X\).*\n", re.M)
    bad, n = line.subn("", text)
    assert n == 1
    assert [b[0] for b in verilog.mismatches(MUX, bad, views)] == [(cond, "S", "X")]
    assert sim(MUX, views, work, bad) != []


@pytest.mark.parametrize("drive", ["1'b0", "1'b1", "~A"])
def test_iverilog_z_that_is_not_fails(views, work, drive):
    """Planted fault: einvp's Z driven (0, 1 or the function) where it should float."""
    text = model_file(views, EINV).read_text()
    bad = text.replace("1'bz", drive)
    assert bad != text
    assert sim(EINV, views, work, bad) != []


def test_iverilog_six_delays_dropped_fails(views, work):
    """Planted fault: (TE => Z) with its enable (rise, fall) only: the 1->z and 0->z
    changes take the wrong delays; the model check sees the path's other form too."""
    text = model_file(views, EINV).read_text()
    m = re.search(r"\(TE => Z\) = \(([^,]+), ([^,]+),[^)]*\);", text)
    bad = text.replace(m[0], f"(TE => Z) = ({m[1]}, {m[2]});")
    assert verilog.mismatches(EINV, bad, views) != []
    assert sim(EINV, views, work, bad) != []


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_power_pins_compile(c, views, work):
    subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-o", str(work / "pp.vvp"),
                    str(model_file(views, c))], check=True, capture_output=True, text=True)


# -- datasheet ---------------------------------------------------------------------------

@pytest.mark.parametrize("c", SHEETS, ids=lambda c: c.name)
def test_datasheet_equals_regenerated(c, views, work):
    """The datasheet beside the Verilog: its figures come from the committed Liberty."""
    out = datasheet.build(work / "ds", libdir=views, cells=[c])
    assert [p.read_text() for p in out] == [model_file(views, c, ".md").read_text()]


def other_lib(views, c, work, edit):
    alt = work / "alt" / c.name
    lib = verilog.lib_file(alt, c)
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(edit(verilog.lib_file(views, c).read_text()))
    return datasheet.build(work / "ds_alt" / c.name, libdir=alt, cells=[c])[0].read_text()


@pytest.mark.parametrize("c", SHEETS, ids=lambda c: c.name)
def test_datasheet_with_other_area_differs(c, views, work):
    """Planted fault: a datasheet from a Liberty with another area is not the committed one."""
    text = other_lib(views, c, work, lambda t: t.replace("area : ", "area : 1", 1))
    assert text != model_file(views, c, ".md").read_text()


def test_datasheet_lists_both_s_arcs(views, work):
    """Each `when` of mux2's S is a row of its own: the datasheet from a Liberty whose
    second S arc states the first one's `when` is not the committed one."""
    def same_when(t):
        a, b = re.findall(r'when : "(!A0&A1|A0&!A1)";', t)[:2]
        return t.replace(f'when : "{b}";', f'when : "{a}";')
    text = model_file(views, MUX, ".md").read_text()
    assert "S to X when !A0&A1" in text and "S to X when A0&!A1" in text
    assert other_lib(views, MUX, work, same_when) != text
