"""Liberty of the flip-flops (egret.cells.SEQUENTIAL, every case per cell), per corner, as
the library conftest.lib_dir characterized (the R+C extraction, one ngspice process per
corner; each bisection's outcomes left beside its log).  Run alone with
`--stage sequential`, so that lib_dir characterizes the flip-flops only.

- The committed file is the regeneration (check.compare), and the merged library holds
  the same group with the templates it uses declared.
- OpenSTA and Yosys read the per-cell and the merged file without an error or a warning,
  and OpenSTA times two flops in a row with the library's setup, hold and pulse width.
- seqcheck: the form (ff group, clock : "true", arcs, criterion, power, leakage), every
  table's size (CLK -> Q and Q's power >= 5 x 5, setup/hold >= 3 x 3, pulse width >= 3,
  input power >= 3), every figure finite, each pulse width's bend (where it becomes the
  CLK ramp) among its dense points, every bisection strictly inside its bracket after
  exactly the spec's steps, and the Liberty's constraints are those bisections'.

Each gate has planted copies just past its limit (must fail) beside the case just
inside it (must pass)."""
import dataclasses
import re
import subprocess

import pytest

from egret import char
from egret.cells import SEQUENTIAL
from egret.char import check, corners as cc, libparse as lp, seq, seqcheck as sc, seqplan
from egret.char.seqfig import Bisection

CORNERS = [c.name for c in cc.CORNERS]
TT = CORNERS[0]
PAIRS = [(c, k) for c in SEQUENTIAL for k in CORNERS]
IDS = [f"{c.name}-{k}" for c, k in PAIRS]
STEPS = seqplan.rule()[0]     # spec.yaml liberty.bisection_steps
# Each flop in turn, for the planted copies of its committed tt file.
EACH = pytest.mark.parametrize("cell", SEQUENTIAL, ids=lambda c: c.name)


def committed(cell, corner):
    return cell.path(f"__{corner}.lib")


@pytest.fixture(scope="module")
def fresh(lib_dir):
    return lib_dir


@pytest.fixture(scope="module")
def found(fresh):
    """{(cell name, corner): [Bisection]} left by the characterization of lib_dir (build.main
    runs it in <lib_dir>_char)."""
    run = fresh.parent / f"{fresh.name}_char"
    return {(c.name, k): seq.records(run, c, k) for c, k in PAIRS}


def planted(work, cell, name, text):
    p = work / cell.name / "planted" / f"{name}.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def text(cell, corner=TT):
    return committed(cell, corner).read_text()


def group_text(t, name):
    s = t.index(f'    cell ("{name}") {{')
    depth, i = 0, t.index("{", s)
    while True:
        depth += {"{": 1, "}": -1}.get(t[i], 0)
        if depth == 0:
            return t[s:i + 1]
        i += 1


# --- regeneration and integration -------------------------------------------------------

@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_committed_equals_regenerated(fresh, cell, corner):
    assert check.compare(committed(cell, corner), char.lib_path(fresh, cell, corner)) == []


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_merged_library_holds_it(fresh, cell, corner):
    merged = char.merged_path(fresh, corner).read_text()
    own = char.lib_path(fresh, cell, corner).read_text()
    assert group_text(merged, cell.name) == group_text(own, cell.name)
    for tpl in set(re.findall(r'\("(vio_\w+|constraint_\w+|power_inputs_1)"\)', own)):
        assert re.search(rf'_template \("{tpl}"\)', merged), tpl


# --- readers -----------------------------------------------------------------------------

def run(cmd):
    return subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def quiet(p):
    t = (p.stdout + p.stderr).lower()
    return p.returncode == 0 and "error" not in t and "warning" not in t


def loads(lib, work):
    """OpenSTA and Yosys read `lib` without an error or a warning."""
    tcl = work / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\n")
    return (quiet(run(["sta", "-no_init", "-exit", str(tcl)])) and
            quiet(run(["yosys", "-p", f"read_liberty -lib {lib}"])))


def timed(lib, work, cell):
    """OpenSTA's report of two flops in a row, clocked at 2 ns."""
    (work / "two.v").write_text(
        "module two (input clk, d, output q);\n  wire w;\n"
        f"  {cell.name} u1 (.CLK(clk), .D(d), .Q(w));\n"
        f"  {cell.name} u2 (.CLK(clk), .D(w), .Q(q));\nendmodule\n")
    (work / "sta.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {work / 'two.v'}\nlink_design two\n"
        "create_clock -name c -period 2 [get_ports clk]\n"
        "set_input_transition 0.05 [get_ports {clk d}]\n"
        "set_input_delay 0.2 -clock c [get_ports d]\n"
        "set_output_delay 0.2 -clock c [get_ports q]\nset_load 0.005 [get_ports q]\n"
        "report_checks -digits 4 -to u2/D\nreport_checks -path_delay min -digits 4 -to u1/D\n"
        "report_check_types -min_pulse_width -verbose\n")
    return run(["sta", "-no_init", "-exit", str(work / "sta.tcl")])


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_sta_and_yosys_read_it(fresh, work, cell, corner):
    assert loads(committed(cell, corner), work)
    assert loads(char.merged_path(fresh, corner), work)
    p = timed(committed(cell, corner), work, cell)
    assert quiet(p), p.stdout + p.stderr
    for words in ("library setup time", "library hold time", "required pulse width"):
        assert words in p.stdout, words
    assert "VIOLATED" not in p.stdout and p.stdout.count("(MET)") >= 3


WARNS = [
    ("pin_missing", 'related_pin : "CLK";\n                rise_constraint ("vio',
     'related_pin : "CLKX";\n                rise_constraint ("vio'),
    ("clocked_on_unknown", 'clocked_on : "CLK"', 'clocked_on : "CLKX"'),
    ("template_undeclared", 'lu_table_template ("vio_', 'lu_table_template ("vix_')]


@EACH
@pytest.mark.parametrize("name,old,new", WARNS, ids=[w[0] for w in WARNS])
def test_reader_warning_is_refused(cell, work, name, old, new):
    assert old in text(cell)
    assert not loads(planted(work, cell, name, text(cell).replace(old, new, 1)), work)


@EACH
def test_reformatted_copy_reads_quietly(cell, work):
    """The just-inside twin: other spacing and a comment, the same content."""
    t = "/* reformatted */\n" + text(cell).replace("    ", "  ")
    p = planted(work, cell, "reformatted", t)
    assert loads(p, work) and check.compare(committed(cell, TT), p) == []


# --- form --------------------------------------------------------------------------------

@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_form(cell, corner):
    assert sc.form_misses(lp.read(committed(cell, corner)), cell) == []


# (name, regex, replacement, a word every miss names)
FORM = [
    ("next_state", r'next_state : "D"', 'next_state : "!D"', "next_state"),
    ("clocked_on", r'clocked_on : "CLK"', 'clocked_on : "D"', "clocked_on"),
    ("state_vars", r'ff \("IQ","IQ_N"\)', 'ff ("IQ","IQB")', "state variables"),
    ("clock_true_missing", r'\n\s*clock : "true";', "", "clock"),
    ("clock_true_false", r'clock : "true"', 'clock : "false"', "clock"),
    ("data_is_clock", r'clock : "false"', 'clock : "true"', "clock"),
    ("function", r'function : "IQ"', 'function : "IQ_N"', "function"),
    ("falling_edge", r'timing_type : "rising_edge"', 'timing_type : "falling_edge"',
     "rising_edge"),
    ("timing_sense", r'timing_sense : "non_unate"', 'timing_sense : "positive_unate"',
     "timing_sense"),
    ("setup_falling", r'timing_type : "setup_rising"', 'timing_type : "setup_falling"',
     "setup_rising"),
    ("hold_missing", r'timing_type : "hold_rising"', 'timing_type : "recovery_rising"',
     "hold_rising"),
    ("width_missing", r'timing_type : "min_pulse_width"', 'timing_type : "minimum_period"',
     "min_pulse_width"),
    ("fall_constraint_missing", r'fall_constraint \("vio', 'fall_constrain ("vio',
     "fall_constraint"),
    ("degrade_pct", r'violation_delay_degrade_pct : 10\.0+;', 'violation_delay_degrade_pct : 11;',
     "degrade"),
    ("degrade_pct_hair_over", r'violation_delay_degrade_pct : 10\.0+;',
     'violation_delay_degrade_pct : 10.000000002;', "degrade"),
    ("leakage_state_twice", r'when : "CLK&D&Q"', 'when : "CLK&D&!Q"', "leakage"),
    ("leakage_removed", r'\n\s*leakage_power \(\) \{[^}]*when : "!CLK&!D&!Q";[^}]*\}', "",
     "leakage"),
    ("leakage_mean", r'\bcell_leakage_power : [\d.]+;', 'cell_leakage_power : 12.5;',
     "cell_leakage_power"),
    ("q_power_unrelated", r'(pin \("Q"\).*?related_pin : )"CLK"', r'\1"D"', "internal_power"),
    ("max_capacitance", r'max_capacitance : [\d.]+;', 'max_capacitance : 0.0;',
     "max_capacitance"),
    ("clk_capacitance", r'(pin \("CLK"\) \{\s*)capacitance : [\d.]+;', r'\1capacitance : 0;',
     "capacitance"),
]


@EACH
@pytest.mark.parametrize("name,pat,rep,word", FORM, ids=[f[0] for f in FORM])
def test_form_fault_is_caught(cell, work, name, pat, rep, word):
    t, n = re.subn(pat, rep, text(cell), count=1, flags=re.S)
    assert n == 1
    p = planted(work, cell, f"form_{name}", t)
    miss = sc.form_misses(lp.read(p), cell)
    assert miss and all(word in m for m in miss), miss
    if "hair" not in name:        # a number 2e-10 off is inside the regeneration's 1%
        assert check.compare(committed(cell, TT), p) != []


@EACH
def test_degrade_pct_hair_under_passes(cell, work):
    """Just inside the criterion's check (1e-9 of 10%): it passes."""
    t, n = re.subn(r'violation_delay_degrade_pct : 10\.0+;',
                   'violation_delay_degrade_pct : 10.0000000005;', text(cell))
    assert n == 3
    assert sc.form_misses(lp.read(planted(work, cell, "degrade_hair", t)), cell) == []


# --- sizes and finite figures ----------------------------------------------------------

@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_sizes(cell, corner):
    assert sc.size_misses(lp.read(committed(cell, corner)), cell) == []


def table_span(t, pin, kind, nth=0):
    """(start, end) of the nth `kind` table group inside pin `pin` of a one-cell text."""
    a = t.index(f'pin ("{pin}")')
    starts = [m.start() for m in re.finditer(rf"\b{kind} \(", t[a:])]
    s = a + starts[nth]
    return s, t.index("}", s) + 1


def split(row):
    return [x.strip() for x in row.split(",")]


def keep(t, pin, kind, n1=None, n2=None, nth=0):
    """`t` with the table's index_1 cut to its first n1 points (its rows too) and index_2
    to n2 (each row too); a 1-D table's one row is cut with index_1."""
    s, e = table_span(t, pin, kind, nth)
    g = t[s:e]
    idx = {k: split(m) for k, m in re.findall(r'(index_\d)\("([^"]*)"\)', g)}
    rows = [split(r) for r in re.findall(r'"([^"]*)"', g[g.index("values("):])]
    one = "index_2" not in idx
    n1 = n1 or len(idx["index_1"])
    idx["index_1"] = idx["index_1"][:n1]
    rows = [rows[0][:n1]] if one else rows[:n1]
    if n2:
        idx["index_2"] = idx["index_2"][:n2]
        rows = [r[:n2] for r in rows]
    for k, v in idx.items():
        g = re.sub(rf'{k}\("[^"]*"\)', f'{k}("{", ".join(v)}")', g)
    body = ", \\\n    ".join('"' + ", ".join(r) + '"' for r in rows)
    g = g[:g.index("values(")] + f"values({body});\n}}"
    return t[:s] + g + t[e:]


# (name, pin, table kind, n1, n2, passes)
SIZES = [("delay_slews_4", "Q", "cell_rise", 4, None, False),
         ("delay_slews_5", "Q", "cell_rise", 5, None, True),
         ("delay_loads_4", "Q", "fall_transition", None, 4, False),
         ("delay_loads_5", "Q", "fall_transition", None, 5, True),
         ("q_power_4x5", "Q", "rise_power", 4, 5, False),
         ("q_power_5x5", "Q", "rise_power", 5, 5, True),
         ("setup_clk_2", "D", "rise_constraint", 2, None, False),
         ("setup_d_2", "D", "fall_constraint", None, 2, False),
         ("width_2", "CLK", "rise_constraint", 2, None, False),
         ("width_3", "CLK", "rise_constraint", 3, None, True),
         ("clk_power_2", "CLK", "fall_power", 2, None, False),
         ("clk_power_3", "CLK", "fall_power", 3, None, True),
         ("d_power_2", "D", "rise_power", 2, None, False)]


@EACH
@pytest.mark.parametrize("name,pin,kind,n1,n2,ok", SIZES, ids=[s[0] for s in SIZES])
def test_table_size_limit(cell, work, name, pin, kind, n1, n2, ok):
    p = planted(work, cell, f"size_{name}", keep(text(cell), pin, kind, n1, n2))
    miss = sc.size_misses(lp.read(p), cell)
    assert (miss == []) == ok, miss


@EACH
def test_constraint_sizes_are_the_least(cell, work):
    """Setup and hold, denser than the least sizes (seqplan.CSLEWS holds the datasheet's
    slew too), each cut to exactly the least: passes (the cuts one short fail: SIZES);
    the pulse width's is planted cut to the least too (SIZES width_3)."""
    c = lp.cell(lp.read(committed(cell, TT)), cell.name)
    n1, n2 = sc.MIN_CONSTRAINT
    for nth, kind in enumerate(("setup_rising", "hold_rising")):
        (arc,) = lp.timing(c.one("pin", "D"), kind)
        idx, _ = lp.grid(arc.one("rise_constraint"))
        assert [len(x) for x in idx] >= list(sc.MIN_CONSTRAINT)
    t = text(cell)
    for nth in (0, 1):               # D's setup, then its hold
        for kind in ("rise_constraint", "fall_constraint"):
            t = keep(t, "D", kind, n1, n2, nth=nth)
    p = planted(work, cell, "constraints_least", t)
    cut = lp.cell(lp.read(p), cell.name)
    for kind in ("setup_rising", "hold_rising"):
        (arc,) = lp.timing(cut.one("pin", "D"), kind)
        for g in ("rise_constraint", "fall_constraint"):
            assert [len(x) for x in lp.grid(arc.one(g))[0]] == [n1, n2]
    assert sc.size_misses(lp.read(p), cell) == []


@EACH
def test_values_not_filling_the_indices_fail(cell, work):
    t = text(cell)
    s, e = table_span(t, "Q", "cell_fall")
    g = t[s:e]
    cut = g[:g.rindex(', \\\n')] + ");\n" + g[g.rindex("}"):]     # the last row dropped
    p = planted(work, cell, "size_short_rows", t[:s] + cut + t[e:])
    miss = sc.size_misses(lp.read(p), cell)
    assert miss and all("do not fill" in m for m in miss), miss


@EACH
@pytest.mark.parametrize("value,ok", [("nan", False), ("inf", False), ("-inf", False),
                                      ("1e300", True)])
def test_constraint_must_be_finite(cell, work, value, ok):
    s, e = table_span(text(cell), "D", "rise_constraint")
    g = text(cell)[s:e]
    v = g.index("values(") + len('values("')
    g = g[:v] + value + g[g.index(",", v):]
    p = planted(work, cell, f"finite_{value}", text(cell)[:s] + g + text(cell)[e:])
    miss = sc.size_misses(lp.read(p), cell)
    assert (miss == []) == ok, miss


# --- the pulse width's bend --------------------------------------------------------------

@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_width_bend_among_dense_points(cell, corner):
    assert sc.bend_misses(lp.read(committed(cell, corner)), cell) == []


def ramp(slew):
    """ns: the CLK ramp of a 20-80 `slew` (ns), the narrowest full-swing pulse."""
    return slew / cc.RAMP


def widths(t, kind):
    """(index, values) of CLK's min_pulse_width table `kind` in text `t`."""
    s, e = table_span(t, "CLK", kind)
    g = t[s:e]
    return ([float(x) for x in split(re.search(r'index_1\("([^"]*)"\)', g)[1])],
            [float(x) for x in split(re.search(r'values\("([^"]*)"\)', g)[1])])


def with_widths(t, kind, idx, vals):
    """`t` with CLK's min_pulse_width table `kind` set to `idx` and `vals` (13 decimals)."""
    s, e = table_span(t, "CLK", kind)
    g = t[s:e]
    for k, xs in (("index_1", idx), ("values", vals)):
        g = re.sub(rf'{k}\("[^"]*"\)', f'{k}("' + ", ".join(f"{x:.13f}" for x in xs) + '")', g)
    return t[:s] + g + t[e:]


def bend_planted(work, cell, name, kind, idx, vals):
    p = planted(work, cell, f"bend_{kind}_{name}", with_widths(text(cell), kind, idx, vals))
    return sc.bend_misses(lp.read(p), cell)


WIDTH_TABLES = ["rise_constraint", "fall_constraint"]     # high pulse, low pulse
# (name, n, k, passes): every width max(plateau, ramp), the plateau the ramp of the n-th
# point from the end plus k RECORD_TOL: the bend at that point (n = BEND_POINTS: the
# lowest place it may lie), a hair past it or inside it, or one point further out
BENDS = [("at_its_limit", sc.BEND_POINTS, 0.0, True),
         ("hair_inside", sc.BEND_POINTS, 0.9, True),
         ("hair_past", sc.BEND_POINTS, 1.1, False),
         ("one_point_past", sc.BEND_POINTS - 1, 0.0, False)]


@EACH
@pytest.mark.parametrize("kind", WIDTH_TABLES)
@pytest.mark.parametrize("name,n,k,ok", BENDS, ids=[b[0] for b in BENDS])
def test_width_bend_limit(cell, work, kind, name, n, k, ok):
    idx, _ = widths(text(cell), kind)
    top = ramp(idx[-n]) + k * sc.RECORD_TOL
    miss = bend_planted(work, cell, name, kind, idx, [max(top, ramp(x)) for x in idx])
    assert (miss == []) == ok, miss


@EACH
@pytest.mark.parametrize("kind", WIDTH_TABLES)
@pytest.mark.parametrize("n", range(1, sc.BEND_POINTS + 1))
@pytest.mark.parametrize("k,ok", [(1.1, False), (-1.1, False), (0.9, True), (-0.9, True)])
def test_width_at_the_ramp_limit(cell, work, kind, n, k, ok):
    """One of the last BEND_POINTS widths off its ramp by k RECORD_TOL (above: wider;
    below: narrower than a full-swing pulse)."""
    idx, vals = widths(text(cell), kind)
    vals[-n] = ramp(idx[-n]) + k * sc.RECORD_TOL
    miss = bend_planted(work, cell, f"ramp_{n}_{k}", kind, idx, vals)
    assert (miss == []) == ok, miss


@EACH
@pytest.mark.parametrize("kind", WIDTH_TABLES)
@pytest.mark.parametrize("n", [sc.BEND_POINTS, sc.BEND_POINTS - 1])
def test_width_too_short_for_a_bend(cell, work, kind, n):
    """A table of its last n points only: BEND_POINTS of them pass, one fewer fails."""
    idx, vals = widths(text(cell), kind)
    miss = bend_planted(work, cell, f"last_{n}", kind, idx[-n:], vals[-n:])
    assert (miss == []) == (n >= sc.BEND_POINTS), miss
    assert all("no bend" in m for m in miss), miss


# --- bisections -------------------------------------------------------------------------

@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_bisections_inside_their_brackets(found, cell, corner):
    got = found[(cell.name, corner)]
    assert got and sc.bracket_misses(got, STEPS) == []


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_liberty_constraints_are_the_bisections(found, cell, corner):
    got = found[(cell.name, corner)]
    assert sc.record_misses(lp.read(committed(cell, corner)), cell, got) == []


def bis(trials, bottom=-1.0, top=1.0, floor=None):
    return Bisection("setup_rising.rise_constraint.0.0", bottom, top, tuple(trials), floor)


N = STEPS - 1
BRACKETS = [("all_pass", [1] * STEPS, False),      # its edge at or below the bracket's bottom
            ("all_fail", [0] * STEPS, False),      # ... at or above its top
            ("one_fail_first", [0] + [1] * N, True),
            ("one_fail_last", [1] * N + [0], True),
            ("one_pass_first", [1] + [0] * N, True),
            ("one_pass_last", [0] * N + [1], True),
            ("steps_short", ([0, 1] * STEPS)[:N], False),
            ("steps_long", ([0, 1] * STEPS)[:STEPS + 1], False),
            ("steps_exact", ([0, 1] * STEPS)[:STEPS], True)]
# A pulse width's floor (the ramp) is tried first: passed, it is the figure with no trial
# after it; failed, it counts as the fail below every trial.
FLOORS = [("floor_passed", [], 1, True),
          ("floor_passed_then_trials", ([0, 1] * STEPS)[:STEPS], 1, False),
          ("floor_failed_all_pass", [1] * STEPS, 0, True),
          ("floor_failed_all_fail", [0] * STEPS, 0, False),
          ("floor_failed_short", [1] * N, 0, False)]


@pytest.mark.parametrize("name,trials,ok", BRACKETS, ids=[b[0] for b in BRACKETS])
def test_bracket_limit(name, trials, ok):
    miss = sc.bracket_misses([bis(trials)], STEPS)
    assert (miss == []) == ok, miss


@pytest.mark.parametrize("name,trials,floor,ok", FLOORS, ids=[f[0] for f in FLOORS])
def test_floor_limit(name, trials, floor, ok):
    b = bis(trials, 0.5, 1.5, floor)
    assert (sc.bracket_misses([b], STEPS) == []) == ok
    if floor == 1 and ok:
        assert b.value == 0.5


def test_bracket_edges_are_where_the_outcomes_say():
    """All passes end one step above the bottom, all fails at the top: the values the
    gate refuses; a single other outcome moves them one step in."""
    step = 2.0 / 2 ** STEPS
    assert bis([1] * STEPS).value == pytest.approx(-1 + step)
    assert bis([0] * STEPS).value == 1.0
    assert bis([1] * N + [0]).value == pytest.approx(-1 + 2 * step)
    assert bis([0] * N + [1]).value == pytest.approx(1 - step)


def test_empty_bracket_fails():
    assert sc.bracket_misses([bis(([0, 1] * STEPS)[:STEPS], 1.0, 1.0)], STEPS) != []


@EACH
def test_records_limit(cell, work, found):
    """A Liberty constraint 0.9 RECORD_TOL off its bisection passes, 1.1 fails (the file's
    10 decimals round by 0.05 of it); a missing record fails."""
    got = found[(cell.name, TT)]
    b = next(x for x in got if x.key == "setup_rising.rise_constraint.0.0")
    c = lp.cell(lp.read(committed(cell, TT)), cell.name)
    assert sc._entry(c, cell, b.key) == pytest.approx(b.value, abs=sc.RECORD_TOL)
    for off, ok in ((0.9, True), (-0.9, True), (1.1, False), (-1.1, False)):
        moved = dataclasses.replace(b, bottom=b.bottom + off * sc.RECORD_TOL,
                                    top=b.top + off * sc.RECORD_TOL)
        recs = [moved if x is b else x for x in got]
        miss = sc.record_misses(lp.read(committed(cell, TT)), cell, recs)
        assert (miss == []) == ok, (off, miss)
    short = [x for x in got if x is not b]
    assert sc.record_misses(lp.read(committed(cell, TT)), cell, short) != []


@pytest.mark.parametrize("group,limit", [("rise_constraint", 2e-3), ("fall_constraint", 2e-3),
                                         ("cell_rise", 0.5e-3), ("rise_power", 0.0)])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_regeneration_limit_planted(group, limit, past):
    """A constraint may move by two bisection steps (check.CONSTRAINT_ABS) on regeneration, a
    delay by 0.5 ps, power only by 1%: a near-zero figure moved just inside passes, just
    past fails."""
    from egret.char import check
    key = (f'{group} ("t")', "values(")
    a = 0.010
    d = max(limit, 0.01 * a) + (1e-5 if past else -1e-5)
    assert check.close(key, a, a + d) != past
    assert check.close(key, a, a - d) != past
