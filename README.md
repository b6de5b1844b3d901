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
- `make test`: the same rebuilt into `build/test/` (`gds/`, `lib/`, `lib_char/`), each
  test stage's work in `build/test/test_<stage>/`, the routed block (DEF, merged GDS,
  SPEF, STA, DRC and LVS reports) in `build/test/block/`. `EGRET_TEST_BUILD=<folder>`
  moves `build/test` elsewhere.
- After `make lib`, `build/venv/bin/python -m egret.signoff.block` routes the block alone
  into `build/block/`.
- `make views` copies the regenerated committed views (LEF, Liberty, Verilog,
  datasheets) into `cells/<family>/` after a deliberate change.

## Layout

- `egret/tech/` the row (`row.py`: heights, the one n-well/implant edge, tap pitch
  derivation), rule numbers named after their rules (`rules.py`), GDS layers from the
  kit's tech file (`layers.py`), and the laygo2 technology (`laygo2_tech/`: site and li1
  pin grids, nfet/pfet templates).
- `egret/layout/` one generator per cell family, building a laygo2 `Design`.
- `egret/views/` LEF, Verilog and datasheet writers; `egret/char/` ngspice benches and the
  Liberty writer; `egret/signoff/` DRC, LVS, extraction, XOR, planted faults, the block.
- `cells/<family>/` hand-written CDL and the committed views; `block/` the routed test
  block; `tests/` the sign-off, in CI stage order; `UNMET.md` figures not met yet.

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
`tests/cases/bench/` per Liberty entry type, and the characterizer run on the kit's own hd
inv_1 netlist against hd's Liberty (`tests/test_19b_calibration.py`).
