"""Verilog model: committed equals regenerated from the committed Liberty, iverilog
compiles it, the function holds and the specify delays show (-gspecify); a model
whose delay is more than 0.5 ps from the Liberty's is caught, one within it is not."""
import subprocess

import pytest

from egret.cells import BY_NAME, CELLS, ROOT
from egret.views import datasheet, verilog

INV = BY_NAME["egret_sc__inv_1"]
CELLS_DIR = ROOT / "cells"
STEP = 0.001    # ns: sample 1 ps either side of each specify delay


@pytest.fixture(scope="module")
def fresh(work):
    verilog.build(work / "v", libdir=CELLS_DIR)
    return work / "v"


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_committed_equals_regenerated(fresh, c):
    assert c.path(".v").read_text() == (fresh / c.family / f"{c.name}.v").read_text()


def test_delays_are_the_liberty(fresh):
    text = INV.path(".v").read_text()
    assert verilog.specify(text) and verilog.mismatches(INV, text, CELLS_DIR) == []


def test_changed_delay_is_caught():
    text = INV.path(".v").read_text()
    (r, f), = verilog.specify(text).values()
    bad = text.replace(f"({r:.3f}, {f:.3f})", f"({r:.3f}, {f + 0.010:.3f})")
    assert bad != text
    assert verilog.mismatches(INV, bad, CELLS_DIR) != []


def with_delays(text, rise, fall):
    """`text` with its one specify line written (rise, fall) ns, to 15 decimals."""
    out, n = verilog.SPEC.subn(lambda m: f"({m[1]} => {m[2]}) = ({rise:.15f}, {fall:.15f});", text)
    assert n == 1
    return out


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("ps,ok", [(0.6, False), (-0.6, False), (0.4, True), (-0.4, True),
                                   (0.5, True), (-0.5, True)], ids=str)
def test_specify_limit(edge, ps, ok):
    """Planted on the model: one delay set to the Liberty's (not the rounded one) +- ps."""
    (r, f), = verilog.delays(INV, CELLS_DIR).values()
    d = ps * 1e-3
    rise, fall = r + d * (edge == "rise"), f + d * (edge == "fall")
    text = with_delays(INV.path(".v").read_text(), rise, fall)
    bad = verilog.mismatches(INV, text, CELLS_DIR)
    assert (bad == []) == ok, bad
    assert verilog.TOL == 0.5e-3


def bench(rise, fall):
    """A toggles; Y is sampled 1 ps before and after each specify delay."""
    lines = ["`timescale 1ns / 1ps", "module tb;", "  reg a = 0; wire y;",
             f"  {INV.name} dut (.A(a), .Y(y));", "  initial begin",
             '    #1 $display("S %b %b", a, y);',
             f'    a = 1; #{fall - STEP:.3f} $display("S %b %b", a, y);',
             f'    #{2 * STEP:.3f} $display("S %b %b", a, y);',
             f'    #1 a = 0; #{rise - STEP:.3f} $display("S %b %b", a, y);',
             f'    #{2 * STEP:.3f} $display("S %b %b", a, y);', "  end", "endmodule", ""]
    return "\n".join(lines)


def sim(model, work, flags=("-gspecify",)):
    (work / "tb.v").write_text(bench(*verilog.specify(model.read_text())[("A", "Y")]))
    exe = work / "tb.vvp"
    subprocess.run(["iverilog", *flags, "-o", str(exe), str(work / "tb.v"), str(model)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    return [ln.split()[1:] for ln in out.stdout.splitlines() if ln.startswith("S ")]


# (A, Y): settled; just before the fall delay Y still 1; after it 0; same for the rise.
WANT = [["0", "1"], ["1", "1"], ["1", "0"], ["0", "0"], ["0", "1"]]


def test_iverilog_function_and_delay(work):
    assert sim(INV.path(".v"), work) == WANT


def test_iverilog_without_specify_shows_no_delay(work):
    """Planted fault: without -gspecify the delay is lost and the bench sees it."""
    assert sim(INV.path(".v"), work, flags=()) != WANT


@pytest.mark.parametrize("c", CELLS, ids=lambda c: c.name)
def test_power_pins_compile(c, work):
    subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-o", str(work / "pp.vvp"), str(c.path(".v"))],
                   check=True, capture_output=True, text=True)


def test_datasheet_equals_regenerated(work):
    """The datasheet beside the Verilog: its figures come from the committed Liberty."""
    out = datasheet.build(work / "ds", libdir=CELLS_DIR, cells=[INV])
    assert [p.read_text() for p in out] == [INV.path(".md").read_text()]


def test_datasheet_with_other_figures_differs(work):
    """Planted fault: a datasheet from a Liberty with another area is not the committed one."""
    lib = verilog.lib_file(CELLS_DIR, INV)
    alt = work / "alt"
    alt_lib = verilog.lib_file(alt, INV)
    alt_lib.parent.mkdir(parents=True, exist_ok=True)
    text = lib.read_text()
    alt_lib.write_text(text.replace("area : ", "area : 1", 1))
    out = datasheet.build(work / "ds_alt", libdir=alt, cells=[INV])
    assert out[0].read_text() != INV.path(".md").read_text()
