# egret-rows

An open standard-cell library for SkyWater SKY130 (sky130A), generated in Python: a
2.38 um row (7 tracks of 0.34 um), its own 0.46 um site, met1 rails 0.48 um wide on the
cell edges and li1 pins on the 0.46 x 0.34 grid. The cells are for a radiation-test group
comparing flip-flops (TGFF, ACFF and its stacked variants) against sky130_fd_sc_hd.

## Set-up on a fresh machine

Two commands:

```
make lib
make test
```

Both first run `tools/check_tools.sh`, which checks every tool below and installs the
Debian 13 package of one that is missing (as root); a tool Debian does not package, a
missing flow script or a missing kit stops the run with one line naming it (`nokit` for
the kit). Then they create the venv `build/venv` with the pinned packages of
`requirements.txt`. `.ci/run` runs `make test`. Nothing is read from or written to
`$HOME`: pip runs without a cache, and matplotlib, KLayout, Yosys and rustup (pip asks
`rustc` its version) keep their settings in `build/home`.

| tool | tested with | Debian 13 package |
|---|---|---|
| Magic | 8.3.629 | none |
| Netgen | 1.5.321 | `netgen-lvs` 1.5.133 (command `netgen-lvs`, linked as `build/bin/netgen`) |
| KLayout | 0.30.8 | `klayout` 0.30.0 |
| ngspice | 45 | `ngspice` 44.2 |
| Yosys | 0.69 | `yosys` 0.52 |
| OpenSTA (`sta`) | 3.1.0 | `opensta`, a 2019 snapshot |
| OpenROAD | 26Q2 | none |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 | `iverilog` 12.0 |
| OpenROAD-flow-scripts (`util/def2stream.py`, `util/generate_klayout_tech.py`, `platforms/sky130hd/sky130hd.lyt`) | as in `/opt/orfs` (no version stamp) | none |
| Python with venv (`python3`, or `make PYTHON=...`) | 3.11.7 | `python3-venv` (Python 3.13) |
| the `klayout` module of `$PYTHON_EXE` | 0.30.12 | none (`klayout` gives it to `/usr/bin/python3`) |

Defaults: `PDK_ROOT=/opt/pdk` (the kit is `$PDK_ROOT/sky130A`), `FLOW_HOME=/opt/orfs/flow`,
`PYTHON_EXE=/opt/eda/bin/python3`. Debian's versions are older than the tested ones, and the
suite was run only with the tested ones.

Where the outputs land:

- `make lib`: cell GDS in `build/gds/<cell>.gds` (written with a fixed timestamp: two
  builds are byte-identical); per-cell views in `build/lib/<family>/` (`<cell>.lef`,
  `<cell>__<corner>.lib`, `<cell>.v`, `<cell>.md` datasheet); the library-wide
  `build/lib/egret_sc.lef` and `build/lib/egret_sc__<corner>.lib`; extraction and ngspice
  runs in `build/lib_char/`. It prints one line per cell and step (`egret: <cell> layout`).
- `make test`: the same rebuilt into `build/test/` (`gds/`, `lib/`, `lib_char/`, each
  stage characterizing only its own cells, see below), each test module's work in
  `build/test/test_<module>/`, the routed block (DEF, merged GDS, SPEF, STA, DRC and LVS
  reports) in `build/test/block/`. `EGRET_TEST_BUILD=<folder>` moves `build/test` elsewhere.
- After `make lib`, `build/venv/bin/python -m egret.signoff.block` routes the block alone
  into `build/block/`.
- `make views` copies the regenerated committed views (LEF, Liberty, Verilog,
  datasheets) into `cells/<family>/` after a deliberate change.

## CI stages

`make test` (and so `.ci/run`) runs the suite in four stages, in the users' order, each
its own `pytest -x --stage <name> tests`; a stage runs only when the ones before it passed,
and each prints `egret: stage <name> took <s> s` (`.ci/run` then the total):

1. `central`: the tool, kit, spec and stage checks, and every test of the logic cells and
   the tap (DRC, LVS, extraction, Liberty, Verilog, LEF, XOR, wells, determinism, the
   independent bench, the calibration);
2. `block`: the routed block (`tests/test_2*`);
3. `sequential`: the sequential cells' own files (`tests/test_3*`), and the shared tests'
   cases of the cells with `.sequential`;
4. `rest`: the shared tests' cases of the fills, and tests marked
   `@pytest.mark.stage("rest")`.

`tests/conftest.py` decides: a file's number gives its stage (`test_0*`, `test_1*` shared
and central, `test_2*` block, `test_3*` sequential); a case of a shared test that names
cells in its parameters (a `Cell`, or a string holding a cell's name) goes to their stage.
A test in no stage or in two stops collection, naming it. `make test STAGES="central"`
runs some stages only; `pytest --stage rest tests/test_18_wells.py` one stage of one file;
`pytest` without `--stage` everything in one process.

The session fixtures build per stage: `gds_dir` every cell's layout (a second), once a
run; `lib_dir` the LEF of every cell, and the Liberty, Verilog and datasheet of the
stage's own cells only (`stage_cells`; the block has none), so that no stage waits for
another's characterization. Its merged Liberty still holds every cell: from this run's
file where an earlier stage built it (the stages of one `make test` share
`EGRET_TEST_RUN`; a new run empties `gds/`, `lib/` and `lib_char/` first), else from the
committed file in `cells/<family>/`. A module fixture that loops over cells loops over
`stage_cells`.

## Layout

- `egret/tech/` the row (`row.py`: heights, the one n-well/implant edge, tap pitch
  derivation), rule numbers named after their rules (`rules.py`), GDS layers from the
  kit's tech file (`layers.py`), and the laygo2 technology (`laygo2_tech/`: site and li1
  pin grids, nfet/pfet templates).
- `egret/layout/` the row generator (`rowgen.py`) and one description per logic cell
  (`inv.py`, `mux2.py`, `einvp.py`); the tap and the fills have small generators of their
  own.  Each gives a laygo2 `Design`.
- `egret/views/` LEF, Verilog and datasheet writers; `egret/char/` ngspice benches and the
  Liberty writer; `egret/signoff/` DRC, LVS, extraction, XOR, planted faults, the block.
- `cells/<family>/` hand-written CDL and the committed views; `block/` the routed test
  block; `tests/` the sign-off, in CI stage order; `UNMET.md` figures not met yet.

## The row generator

A logic cell is a `rowgen.Desc`: its poly lines left to right (x, the gate net over the n
row and over the p row), the diffusion strips of each row (nets between the lines,
contacted unless the net starts with `_`; a strip's own width), the poly contacts in the
band (`Pad`), horizontal poly (`Bar`: a low bar just above the n diffusion, a high jog just
below the p diffusion), li1 and met1 wires, mcons and the pin boxes.  `rowgen.draw` puts a
laygo2 device instance per gate on the `poly` grid, joins the shared diffusion, draws every
licon and its li1 (run on to the rail for VGND/VPWR), npc over the pads, the frame, wells
and implants.  Adding a cell is one description, one hand-written CDL and one entry in
`egret/cells.py`.

What the 2.38 um row leaves (measured with both DRC decks on the three cells):

- One band of poly contacts, licons from 1.015 to 1.185 um (licon.14 above the n diffusion,
  licon.9 below the psdm edge): pads at least 0.48 um apart (0.27 um of poly each, poly.2),
  and a pad's li1 0.34 um (centre to centre) from any li1 that crosses the band.
- A line whose gate nets differ over the two rows (a transmission gate, einvp_1's TE/TEB)
  stops in the band: its n part on a low bar, its p part on a high jog.  Both fit only with
  0.66 um between the diffusions, so such a cell's n row is at most 0.58 um wide.
- li1 crosses the band only beside the pads; no horizontal li1 track is left over the
  diffusions, so a net with three or more places in a row (an AOI's shared nodes) runs on
  met1, over the n row (y 0.51) or the p row (y 1.81), which LEF writes as OBS.  Pins
  stay on li1 with a free mcon site in the band.
- Two p straps side by side need li.5's enclosure above and below, which a 0.67 um pfet
  with two licons cannot give under the VPWR li1: such cells draw 0.63 um pfets.

### The TGFF (egret/layout/tgff.py)

egret_sc__tgff_1 is 24 transistors in 24 sites.  Left to right: the clock buffer CLK -> CLKB
-> CLKD and the input inverter D -> DB (CLKB's inverter and D's share VGND), the master gate
TGM (n CLKB, p CLKD), the master keeper's clock line KM (n CLKD, p CLKB) and data line (MB),
the master inverter (M), the slave gate TGS, the slave keeper's clock line KS and data line
(SB), the slave inverter (S), the output inverter SB -> Q.  What makes it fit:

- The four clock lines change net between the rows, so each ends its n part on a low poly
  bar and its p part on a jog at 1.22 um, running to pads on its two sides; a pad between
  TGM and KM takes TGM's jog and KM's bar (both CLKD), one between TGS and KS both CLKB.
- CLKB runs on met1 over the n row (y 0.51) from the buffer's output, CLKD over the p row
  (y 1.81); each clock pad drops to its track through an mcon.
- Three more routing layers than the logic cells use: li1 at y 0.72, over the n diffusion
  and under the pads (M from its node to the master inverter, S likewise: the VGND licons it
  passes sit at the bottom of the diffusion, li1 beside them); met1 in the band at y 1.1
  (MB from the master inverter to the keeper's data line, SB likewise).  M and MB, S and SB
  cross each other's path, so they take different layers.
- A pad over that li1 is flat (li1 only in the band, 0.21 um clear of it); elsewhere narrow
  pads (0.48 apart, 0.34 from a crossing) save width.

The band is what sets the width: 14 pads and 8 nets crossing it (CLKB, CLKD, DB, M, MB, S,
SB, Q), 0.34-0.54 um apart, give 24 sites against the 14-site goal (UNMET.md).  hd's 2.72 um
row has two more tracks for li1 between the rows.

### The ACFF (egret/layout/acff.py)

egret_sc__acff_1 is the adaptive-coupling flip-flop as the reference papers' text describes
it (their figures were lost; cells/acff/egret_sc__acff_1.about.md): 22 transistors, all
0.42 um, CLK on exactly four gates (the master's p pass gates XMP1 and XMP2, the n pass gate
XMN5 from MB to S, the slave's clocked foot XMN6), no clock buffer.  14 poly lines in 26
sites, left to right (gate: n device, p device):

- DB: XMN3 (VPWR-a1) over XMP6 (VGND-b1), and DB: XMN4 (VGND-b1) over XMP5 (VPWR-a1), one
  pad between them.  The adaptive-coupling nodes a1 (p row at the feedback inverter) and
  b1 (n row) each reach a device in the other row, so they swap rows between these two
  lines and cross: a1 on met1 over the n row, b1 on met1 over the p row, each rising or
  dropping on li1 over the other's diffusion.  The first line's two rail licons cannot
  share an x: the n VPWR licon rises on li1 past the p VGND one.
- MB: the master feedback XMN2/XMP4; D: the input inverter; CLK: XMP1 (p only, D to M)
  and CLK: XMP2 (p only, DB to MB) under one pad; M: the master inverter.
- The slave, one n strip VGND |foot| F ... : CLK: the foot XMN6 and CLK: XMN5 (MB to S)
  under one pad, the pin; M: XMN8; MB: XMN7; S: the output inverter; Q: the keeper
  XMN10/XMP8; M: the keeper's adaptive pair XMN11/XMP9.  XMP2 and XMN5 (the two halves of
  one pass in the reconstruction, both on CLK) take separate lines so that no x needs a
  fifth track.
- Long nets take four met1 tracks 0.37 um apart, so that vias on neighbouring tracks keep
  met1.2: y 0.495 (on n licons), 0.865 and 1.235 (from the pads), 1.605 (on p licons).
- Each pin has a grid site a router's via reaches with met1.2 to spare from the cell's own
  met1 (egret.signoff.access, tests/test_15b_pin_access.py): at most three tracks pass over
  D's pad, CLK's pin sits a via's spacing right of CLK's own via, Q's on its n licon.

Setup is long: the master is written through p pass gates against its (weakened) keeper,
so D falling must come 0.5-0.6 ns before CLK at tt (0.6-0.8 ns at ss), 5-6 times the
TGFF's, as Maruoka 2018 reports for its ACFF (Table 2).  The sequential bench leads every
set-up edge of D by `seqwave.DLEAD` (1.5 ns) and brackets constraints 1.5 ns beyond the
ramps (`seqwave.BRACKET`).

## Where laygo2 is not used

laygo2 0.6.9 builds each cell (`Design`, `UserDefinedTemplate` nfet/pfet, placement and
pin grids), but its exports are replaced:

- GDS: laygo2's export needs gdspy, writes geometry 1000x too large (it ignores the
  unit scale) and drops instance transforms; `egret/layout/gds.py` writes the Design with
  gdstk instead.
- Magic: laygo2's Magic export paints layer names straight into Magic, which has no
  `diff`, `licon1`, `nsdm`, `psdm` or `areaid` layers; Magic reads our GDS instead
  (`gds read`), for DRC, extraction and LVS.

## Row decisions

See `egret/tech/row.py` for the vertical budget. Every cell keeps the n-well and the
nsdm/psdm edge at y = 1.295 um, carries nsdm across its VGND edge and psdm across its
VPWR edge by 0.19 um, and keeps every diffusion 0.135 um and every poly end 0.105 um
from the top and bottom edges, because rows flip. The nfet starts at 0.235 um (poly.8
endcap plus half poly.2 from the edge) and the pfet may reach 2.145 um; the output li1
encloses its drain licons sideways (li.5 is directional), so it stays li.3 clear of the
rail li1 even there. That leaves nfet W + pfet W <= 1.26 um.

Device split: nfet 0.59 um, pfet 0.67 um, chosen by a sweep (`python -m egret.char.split`,
report `cells/inv/row_split.md`): each candidate inv_1 is checked by Magic between taps,
R+C-extracted and simulated in one ngspice deck beside hd inv_1, extracted from the kit's
layout by the same recipe, at the datasheet's slew and load, tt and ss. The split with the
smallest worst ratio of the 8 (delay and transition, rise and fall) wins: 1.10. CI reruns
the sweep and compares it with the report.

Tap spacing: Magic's LU.2/LU.3 rules (`ptap_reach`, `ntap_reach` in sky130A.tech) grow
each contacted tap by 17 x 0.84 + 0.635 = 11 x 1.27 + 0.945 = 14.915 um beyond its licon.
Two taps whose 0.17 um licons are P apart cover every diffusion between them while
P <= 2 x (14.915 + 0.085) = 30.0 um, i.e. 65 sites (29.90 um) of tap-to-tap pitch. A test
builds rows from fills with an inv_1 across the midpoint: 65 sites is clean, 66 fails
LU.2 and LU.3 (Magic's error box is the derived 0.36 um gap).

Liberty: 8 x 8 tables (hd's ranges; hd's 7 x 7 spacing left lookups 5.5% off a simulation
at ff), `max_capacitance` per pin and corner by spec.yaml's rule, tt/ss/ff corners from
spec.yaml. Two checks do not share the characterizer's code: plain SPICE decks in
`tests/cases/bench/<cell>/` per arc and Liberty entry type, and the characterizer run on the
kit's own hd inv_1, mux2_1 and einvp_1 netlists against hd's Liberty
(`tests/test_19b_calibration.py`, `tests/test_19c_calibration_mux_einv.py`; what misses
stands in UNMET.md).

Flip-flops (egret/char/seq*.py; one ngspice process per corner, every search inside its
`.control` block): CLK -> Q rising_edge delay and transition, 8 x 8 over clock slew x load;
setup_rising and hold_rising for D rising and falling, 4 x 4 over D slew x CLK slew (hd's
0.01, 0.5, 1.5 ns and the datasheet's 0.05); CLK's min_pulse_width high and low over 18 CLK
slews, 1.25x apart from 0.05 ns to the last (the ACFF's low pulse meets the CLK ramp only at
1.2-1.3 ns).  Every set-up edge of D leads the next CLK edge by 1.5 ns (`seqwave.DLEAD`,
past the ACFF's setup) and every bracket reaches 1.5 ns past the ramps.  Each constraint is the closest D edge (or narrowest pulse) at
which CLK -> Q is at most 10% later than with the data far away (spec.yaml
`constraint_pushout`, written as hd's `violation_delay_degrade_pct`) and Q reaches the right
rail; a missed capture is a violation; found by exactly `bisection_steps` (12) halvings of a
bracket that must see both outcomes.  Internal power: CLK's with D held (the clock energy),
D's per CLK level (`when`), Q's related to CLK as the energy of a CLK rise that moves Q beyond
CLK's own rise energy (hd's convention), each measured edge 3 ns after the last one ends
(nodes settle through currents that decay as 1/t), a D edge's window 3 ns past its ramp and
D's edges with CLK high in a run of their own from a settled state (the ACFF's
adaptive-coupling nodes remember an earlier D pulse for microseconds); leakage per CLK, D, Q
state, each held 10 ms on Gear integration, Q read mid-window.  The plain decks in
`tests/cases/bench/dff/` (any rising-edge D flip-flop with pins CLK D Q, wrapped as subckt
`dff`; `tests/plainseq.py` picks a flop's folder by its form) search for the same figures
with their own code; `python -m egret.clockload FILE...` counts the gates on CLK, on its
buffered copies and the buffer's transistors from a CDL or an R+C extraction, which every
flop's `clock_load` (egret/cells.py) must equal.  Every extracted flop (`SEQUENTIAL`)
follows a random D run and holds through 1000 idle clock periods at every corner and at
spec.yaml's `flop.margin` (ss, 1.44 V, -40 C: checked, not characterized).

Three-state arcs (einvp_1), as `egret/char/bench.py` and the plain decks measure them:
`three_state_enable` from TE's 50% to Z's 50%, Z having been driven to the opposite level
and left floating on its load; `three_state_disable` from TE's 50% to the moment the current
Z drives into a source holding it 10% of VDD off its rail falls to half its driven value
(load independent, so the table repeats along the load axis; transitions are scalar 0).
The disable 0 -> Z delay is negative at slow TE slews: the n stack's current halves before
TE reaches 50%.  S -> X of mux2_1 is written as hd does, one arc per sense, each with the
`when` and `sdf_cond` of its side state.
