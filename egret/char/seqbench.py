"""The sequential bench: one ngspice process per corner runs every transient of a flip-flop
from one .control block, the bisections too (while loops over `alter`ed sources, so the
circuit is never re-parsed), and echoes each figure as `@ <key> <value>`.

A bisection's trial passes when each Q edge of its transient crosses 50% after the CLK
edge that loads it, no more than (1 + pushout) times the reference delay later (the same
edge with the data far from it), and Q then sits within SWING of the rail it must hold;
every other outcome, a missed capture included, fails.  It runs exactly `steps` trials
(after a floor that passed, none) and echoes each one's outcome (1/0), from which its last
interval is rebuilt exactly (seqfig.Bisection).
"""
import re
import subprocess
from pathlib import Path

from egret import kit
from egret.char import corners as cc
from egret.char.bench import SPICEINIT, node
from egret.char.follow import SWING          # of VDD: Q settled within it of its rail
from egret.signoff.extract import ports

RELTOL = 1e-4        # as the combinational bench


def _t(x):
    """A number, or a named vector, inside a control expression."""
    return x if isinstance(x, str) else f"{x:.12e}"


def alter(src, pts):
    """Set PWL source `src` to `pts`.  Named times go through a vector: `$&` would print
    them to 6 digits, which can merge two points."""
    flat = [x for p in pts for x in p]
    if not any(isinstance(x, str) for x in flat):
        return [f"alter @{src}[pwl] = [ {' '.join(_t(x) for x in flat)} ]"]
    return ([f"let pw = vector({len(flat)})"] +
            [f"let pw[{k}] = {_t(x)}" for k, x in enumerate(flat)] + [f"alter @{src}[pwl] = pw"])


def netlist(cell, spice, top, corner, clock, data):
    out = cell.outputs[0]
    return [f"* {top}: sequential bench at {corner.name}",
            f".lib \"{kit.models()}\" {corner.model}",
            f".include \"{Path(spice).resolve()}\"",
            f".temp {corner.temp}", f".option reltol={RELTOL}",
            ".option klu",       # an R+C netlist: LU takes half Sparse 1.3's time
            f"Vpwr vpwr 0 {corner.vdd}",
            f"Vclk {node(clock)} 0 PWL(0 0 1 0)", f"Vd {node(data)} 0 PWL(0 0 1 0)",
            f"X0 {' '.join(node(p) for p in ports(spice, top))} {top}",
            f"Cq {node(out)} 0 1e-15"]


def _v(x):
    """A time in a command line: a number, or a named vector's value."""
    return f"$&{x}" if isinstance(x, str) else f"{x:.12e}"


# ngspice's defaults, set back after a run with options of its own (Tran.opts)
DEFAULT_OPTS = ("method=trap", "abstol=1e-12")


def _drive(tran):
    load = max(tran.load, 1e-6) * 1e-12      # the Q of power/leakage runs does not move
    opts = [f"option {o}" for o in tran.opts]
    back = [f"option {o}" for o in DEFAULT_OPTS] if tran.opts else []
    return (tran.lets + alter("vclk", tran.clk) + alter("vd", tran.d) + opts +
            [f"alter cq {load:.6e}", f"tran {tran.tmax:.3e} {_v(tran.stop)}"] + back)


def _edge_meas(j, e, q, vdd):
    """Q's crossing time q<j> (its last in the edge's direction after e.after, -1 if none),
    the delay y<j> from e.at, Q's level z<j> at e.check, and its 20-80 time s<j>."""
    d = "rise" if e.to else "fall"
    at = e.at if isinstance(e.at, str) else f"{e.at:.12e}"
    lo, hi = (cc.SLEW_LO_PCT, cc.SLEW_HI_PCT) if e.to else (cc.SLEW_HI_PCT, cc.SLEW_LO_PCT)
    cmds = []
    for name, pct in ((f"q{j}", cc.DELAY_PCT), (f"a{j}", lo), (f"b{j}", hi)):
        cmds += [f"let {name} = -1", f"meas tran {name} when v({q})={vdd * pct / 100:.6e} "
                 f"{d}=LAST td={_v(e.after)}"]
    return cmds + [f"let y{j} = q{j} - {at}", f"let s{j} = b{j} - a{j}", f"let z{j} = -1",
                   f"meas tran z{j} find v({q}) at={_v(e.check)}"]


def _passes(j, e, ref, vdd, pushout):
    z = (f"(z{j} gt {(1 - SWING) * vdd:.12e})" if e.to else f"(z{j} lt {SWING * vdd:.12e})")
    return f"(y{j} gt 0) and (y{j} le {1 + pushout:.6f} * {ref}) and {z}"


def run_cmds(key, tran, cell, vdd):
    """A fixed transient: every edge's delay, transition, settled level and energy; each
    window's VPWR energy (e_) and input charge (c_, the source of the pin named by the
    window's first letter); each state's mean VPWR current (i_) and Q in its middle (z_:
    its end is the next edges' start, where ngspice's long steps read Q interpolated
    against a point past them: the ACFF's Q = 0 read 1.8 V)."""
    q = node(cell.outputs[0])
    cmds, names = _drive(tran), []
    for j, e in enumerate(tran.edges):
        cmds += _edge_meas(j, e, q, vdd)
        names += [f"y{j}", f"s{j}", f"z{j}"]
        if e.energy:
            cmds.append(f"meas tran e{j} integ i(vpwr) from={e.energy[0]:.12e} "
                        f"to={e.energy[1]:.12e}")
            names.append(f"e{j}")
    for w, (t0, t1) in tran.windows.items():
        src = "vclk" if w.startswith("c") else "vd"
        cmds += [f"meas tran e_{w} integ i(vpwr) from={t0:.12e} to={t1:.12e}",
                 f"meas tran c_{w} integ i({src}) from={t0:.12e} to={t1:.12e}"]
        names += [f"e_{w}", f"c_{w}"]
    for w, (t0, t1) in tran.states.items():
        cmds += [f"meas tran i_{w} avg i(vpwr) from={t0:.12e} to={t1:.12e}",
                 f"meas tran z_{w} find v({q}) at={(t0 + t1) / 2:.12e}"]
        names += [f"i_{w}", f"z_{w}"]
    return cmds + [f'echo "@ {key}.{n} $&{n}"' for n in names] + ["destroy all"]


def keep(key, tran, cell, vdd, names):
    """A fixed transient whose delays y<j> become constant vectors names[j] (a reference
    for the bisections after it)."""
    q = node(cell.outputs[0])
    cmds = _drive(tran)
    for j, e in enumerate(tran.edges):
        cmds += _edge_meas(j, e, q, vdd) + [f'set v{j} = "$&y{j}"']
    cmds += [f'echo "@ {key}.z{j} $&z{j}"' for j in range(len(tran.edges))]
    cmds.append("destroy all")
    for j, n in enumerate(names):
        cmds += [f"let {n} = $v{j}", f'echo "@ {key}.y{j} $&{n}"']
    return cmds


def _trial(s, cell, vdd, pushout):
    """One trial at bm: its transients in turn; sets oks to 1 (pass) or 0."""
    q = node(cell.outputs[0])
    body = list(s.lets)
    for k, (tran, refs) in enumerate(zip(s.trans, s.refs)):
        ok = " and ".join(_passes(j, e, r, vdd, pushout)
                          for j, (e, r) in enumerate(zip(tran.edges, refs)))
        body += _drive(tran)
        for j, e in enumerate(tran.edges):
            body += _edge_meas(j, e, q, vdd)
        body += [f"let ok = {ok}", f'set ok{k} = "$&ok"', "destroy all"]
    return body + [f"let ok = {' and '.join(f'$ok{k}' for k in range(len(s.trans)))}",
                   'set oks = "$&ok"']


def search_cmds(key, s, cell, vdd, steps, pushout):
    """A bisection of `steps` trials, each echoing '@ <key>.s<k> 1|0'.  A search with a
    floor first tries its bottom ('@ <key>.f 1|0'): if that passes it is the figure and
    no trial follows."""
    trial = _trial(s, cell, vdd, pushout)
    cmds = [f"let bl = {s.bottom:.12e}", f"let bh = {s.top:.12e}", "let bk = 0"]
    if s.floor:
        cmds += ["let bm = bl"] + trial + [f'echo "@ {key}.f $oks"', "if $oks",
                                           "let bh = bl", f"let bk = {steps}", "end"]
    return cmds + ([f"while bk lt {steps}", "let bm = (bl + bh) / 2"] + trial +
                   [f'echo "@ {key}.s$&bk $oks"', "if $oks", "let bh = bm", "else",
                    "let bl = bm", "end", "let bk = bk + 1", "end"])


RESULT = re.compile(r"^@ (\S+) (\S+)\s*$")


def parse(text):
    """{key: float} of the echo lines; a failed measure (unexpanded) raises."""
    res = {}
    for line in text.splitlines():
        m = RESULT.match(line.strip())
        if m:
            try:
                res[m[1]] = float(m[2])
            except ValueError:
                raise RuntimeError(f"sequential bench: measure failed: {line.strip()}") from None
    return res


def simulate(cmds, lines, rundir, name, want):
    """Run the deck (`lines` + control `cmds`); the parsed echoes, which must hold every
    key of `want`."""
    d = Path(rundir)
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    deck = d / f"{name}.sp"
    deck.write_text("\n".join(lines + [".control"] + cmds + ["quit", ".endc", ".end"]) + "\n")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=d, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = d / f"{name}.log"
    log.write_text(res.stdout + res.stderr)
    got = parse(res.stdout)
    missing = set(want) - set(got)
    if res.returncode or missing:
        raise RuntimeError(f"ngspice {deck} gave no {sorted(missing)[:3]} "
                           f"({len(missing)} missing), see {log}")
    return got


ECHO = re.compile(r'^echo "@ ([^$ ]+) ')


def echoed(cmds):
    """The keys the fixed echo lines of `cmds` will print (a trial's carry a vector)."""
    return {m[1] for c in cmds for m in [ECHO.match(c)] if m and not m[1].endswith(".f")}
