# egret_sc__tgff_1

Function: Q = D at CLK rising (Liberty ff, next_state D). 24 sites, 11.04 um x 2.38 um.

Corner tt_025C_1v80; tables read at input slew 0.05 ns (on CLK and on D) and output load 0.005 pF, linear or bilinear interpolation.
Ours from `egret_sc__tgff_1__tt_025C_1v80.lib` (ngspice; delay 50%-50%, transition 20-80%) and its netlist `egret_sc__tgff_1.cdl`; sky130_fd_sc_hd__dfxtp_1 from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (delay 50%-50%, transition 20-80%) and `sky130_fd_sc_hd.spice`.

| Figure | egret_sc__tgff_1 | sky130_fd_sc_hd__dfxtp_1 | ours / hd |
|---|---:|---:|---:|
| Area (um^2) | 26.28 | 20.02 | 1.31 |
| Transistors | 24 | 24 | 1.00 |
| Gates on CLK / on its buffered copies; buffer transistors (egret.clockload) | 2 / 10 / 4 | 2 / 10 / 4 | 1.00 / 1.00 / 1.00 |
| CLK capacitance (fF) | 1.98 | 1.79 | 1.10 |
| CLK rise / fall capacitance (fF) | 1.98 / 1.98 | 1.88 / 1.71 | 1.05 / 1.16 |
| D capacitance (fF) | 1.97 | 1.68 | 1.17 |
| D rise / fall capacitance (fF) | 1.97 / 1.97 | 1.67 / 1.68 | 1.18 / 1.17 |
| CLK to Q: delay, Q rise / fall (ps) | 287.31 / 311.81 | 316.22 / 302.37 | 0.91 / 1.03 |
| CLK to Q: Q transition rise / fall (ps) | 90.19 / 49.87 | 61.26 / 36.83 | 1.47 / 1.35 |
| Setup, D rise / fall (ps) | 95.87 / 85.04 | 54.43 / 111.56 | 1.76 / 0.76 |
| Hold, D rise / fall (ps) | -43.29 / -12.37 | -31.66 / -54.50 | 1.37 / 0.23 |
| Minimum pulse width, CLK high / low (ps) | 121.42 / 193.56 | 222.94 / 259.26 | 0.54 / 0.75 |
| CLK internal energy, rise / fall (fJ) | 18.40 / 24.54 | 17.44 / 22.37 | 1.05 / 1.10 |
| D internal energy, CLK low, rise / fall (fJ) | 16.21 / 22.30 | -0.64 / 5.31 | -25.47 / 4.20 |
| CLK to Q: internal energy, Q rise / fall (fJ) | 27.62 / 14.24 | 25.98 / 13.02 | 1.06 / 1.09 |
| Clock energy per cycle, D held (fJ) | 42.94 | 39.81 | 1.08 |
| Energy per cycle, D toggling every cycle (fJ) | 83.13 | 61.65 | 1.35 |
| Leakage, average (pW) | 746.54 | 8.44 | 88.47 |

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
