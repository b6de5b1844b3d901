# egret_sc__inv_1

Function: Y = !A. 3 sites, 1.38 um x 2.38 um.

Corner tt_025C_1v80; tables read at input slew 0.05 ns and output load 0.005 pF (plus the output pin's own capacitance where the Liberty gives one, as STA adds it), bilinear interpolation.
Ours from `egret_sc__inv_1__tt_025C_1v80.lib` (RC-extracted layout, ngspice; delay 50%-50%, transition 20-80%); sky130_fd_sc_hd__inv_1 from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (delay 50%-50%, transition 20-80%).

| Figure | egret_sc__inv_1 | sky130_fd_sc_hd__inv_1 | ours / hd |
|---|---:|---:|---:|
| Area (um^2) | 3.28 | 3.75 | 0.88 |
| A capacitance (fF) | 2.34 | 2.30 | 1.02 |
| A rise / fall capacitance (fF) | 2.34 / 2.34 | 2.39 / 2.21 | 0.98 / 1.06 |
| A to Y: delay, Y rise / fall (ps) | 82.16 / 48.52 | 63.44 / 44.83 | 1.30 / 1.08 |
| A to Y: Y transition rise / fall (ps) | 83.78 / 36.27 | 51.76 / 30.61 | 1.62 / 1.19 |
| A to Y: internal energy, Y rise / fall (fJ) | 14.40 / -8.69 | 14.92 / -9.35 | 0.97 / 0.93 |
| Leakage, average (pW) | 115.43 | 5.33 | 21.67 |

Written by egret/views/datasheet.py from the Liberty files; do not edit.
