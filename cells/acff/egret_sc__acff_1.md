# egret_sc__acff_1

The topology is a reconstruction. The adaptive-coupling flip-flop was published by Teh et al. (ISSCC 2011) and is described in the reference papers this library follows (Maruoka et al. 2018; Maheshwari), but their schematics did not survive; this cell was rebuilt from their text and simulated on SKY130 before it was drawn. CLK drives exactly four gates and there is no local clock buffer: the master's p pass gates XMP1 (D -> M) and XMP2 (DB -> MB), open while CLK = 0; the n pass gate XMN5 (MB -> S), open while CLK = 1; and the slave's clocked foot XMN6, under the gate-coupled write devices XMN7 (MB pulls Q low) and XMN8 (M pulls S low). The master's feedback inverter reaches its rails through adaptive-coupling elements gated by DB (XMP5 || XMN3 to VPWR, XMP6 || XMN4 to VGND), and the slave keeper's pull-down through one gated by M (XMN11 || XMP9): each is weak exactly while the latch is written against it. All 22 devices are 0.42 um wide.

Function: Q = D at CLK rising (Liberty ff, next_state D). 26 sites, 11.96 um x 2.38 um.

Corner tt_025C_1v80; tables read at input slew 0.05 ns (on CLK and on D) and output load 0.005 pF, linear or bilinear interpolation.
Ours from `egret_sc__acff_1__tt_025C_1v80.lib` (ngspice; delay 50%-50%, transition 20-80%) and its netlist `egret_sc__acff_1.cdl`; sky130_fd_sc_hd__dfxtp_1 from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (delay 50%-50%, transition 20-80%) and `sky130_fd_sc_hd.spice`.

| Figure | egret_sc__acff_1 | sky130_fd_sc_hd__dfxtp_1 | ours / hd |
|---|---:|---:|---:|
| Area (um^2) | 28.46 | 20.02 | 1.42 |
| Transistors | 22 | 24 | 0.92 |
| Gates on CLK / on its buffered copies; buffer transistors (egret.clockload) | 4 / 0 / 0 | 2 / 10 / 4 | 2.00 / 0.00 / 0.00 |
| CLK capacitance (fF) | 3.45 | 1.79 | 1.92 |
| CLK rise / fall capacitance (fF) | 3.45 / 3.45 | 1.88 / 1.71 | 1.84 / 2.01 |
| D capacitance (fF) | 8.02 | 1.68 | 4.78 |
| D rise / fall capacitance (fF) | 9.31 / 6.74 | 1.67 / 1.68 | 5.56 / 4.01 |
| CLK to Q: delay, Q rise / fall (ps) | 223.26 / 152.38 | 316.22 / 302.37 | 0.71 / 0.50 |
| CLK to Q: Q transition rise / fall (ps) | 189.12 / 120.67 | 61.26 / 36.83 | 3.09 / 3.28 |
| Setup, D rise / fall (ps) | 214.93 / 674.93 | 54.43 / 111.56 | 3.95 / 6.05 |
| Hold, D rise / fall (ps) | -85.04 / -116.74 | -31.66 / -54.50 | 2.69 / 2.14 |
| Minimum pulse width, CLK high / low (ps) | 156.21 / 669.64 | 222.94 / 259.26 | 0.70 / 2.58 |
| CLK internal energy, rise / fall (fJ) | -2.76 / 2.63 | 17.44 / 22.37 | -0.16 / 0.12 |
| D internal energy, CLK low, rise / fall (fJ) | 9.43 / 51.08 | -0.64 / 5.31 | -14.81 / 9.62 |
| CLK to Q: internal energy, Q rise / fall (fJ) | 35.52 / 9.35 | 25.98 / 13.02 | 1.37 / 0.72 |
| Clock energy per cycle, D held (fJ) | -0.13 | 39.81 | -0.00 |
| Energy per cycle, D toggling every cycle (fJ) | 52.55 | 61.65 | 0.85 |
| Leakage, average (pW) | 550.20 | 8.44 | 65.20 |

Energies are the Liberty's internal energies (the output load's switching energy, C V^2 / 2 an edge, is not in them), each entry the mean of its groups where it has several (`when` states). Clock energy per cycle with D held = E(CLK rise) + E(CLK fall), at the clock slew. Energy per cycle with D toggling every cycle = E(CLK rise) + E(CLK fall) + (E(D rise) + E(D fall)) / 2 + (E(Q rise) + E(Q fall)) / 2: one D edge and one Q edge a cycle, rising and falling in turn; Q's from its CLK arc at the stated slew and load, which holds what a CLK rise that moves Q takes beyond CLK's own rise energy (as hd's figures read). D's is its energy while CLK is low (`when` "!CLK"): a D edge while CLK is high costs the same once the master takes it at CLK's fall (a direct simulation of the cycle agrees within 4%, tests/test_32b_seq_power.py); hd's Liberty gives D one group, used as it is.

## Flip-flops side by side

Corner tt_025C_1v80, read as above. One column per flip-flop of the library (egret.cells.SEQUENTIAL, in its order), each from its own `<cell>__tt_025C_1v80.lib` and netlist as its own page reads them, then sky130_fd_sc_hd__dfxtp_1 from the kit's files.

| Figure | egret_sc__tgff_1 | egret_sc__acff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---:|---:|---:|
| Area (um^2) | 26.28 | 28.46 | 20.02 |
| Transistors | 24 | 22 | 24 |
| Gates on CLK / on its buffered copies; buffer transistors (egret.clockload) | 2 / 10 / 4 | 4 / 0 / 0 | 2 / 10 / 4 |
| Clock energy per cycle, D held (fJ) | 42.94 | -0.13 | 39.81 |
| Energy per cycle, D activity 10% (fJ) | 46.96 | 5.14 | 41.99 |
| Energy per cycle, D activity 50% (fJ) | 63.03 | 26.21 | 50.73 |
| CLK to Q: delay, Q rise / fall (ps) | 287.31 / 311.81 | 223.26 / 152.38 | 316.22 / 302.37 |
| Setup, D rise / fall (ps) | 95.87 / 85.04 | 214.93 / 674.93 | 54.43 / 111.56 |
| Hold, D rise / fall (ps) | -43.29 / -12.37 | -85.04 / -116.74 | -31.66 / -54.50 |
| Leakage, average (pW) | 746.54 | 550.20 | 8.44 |

Activity a is the fraction of cycles in which D, and so Q, changes: E(a) = (clock energy per cycle, D held) + a x [(E(D rise) + E(D fall)) / 2 + (E(Q rise) + E(Q fall)) / 2], with the terms defined above (D's while CLK is low, Q's from its CLK arc); a = 1 is the energy per cycle with D toggling every cycle.

Written by egret/views/datasheet.py from the Liberty files and netlists; do not edit.
