# egret_sc__inv_1

Function: Y = !A. 3 sites, 1.38 um x 2.38 um.

Corner tt_025C_1v80; tables read at input slew 0.05 ns and output load 0.005 pF, bilinear interpolation.
Ours from `egret_sc__inv_1__tt_025C_1v80.lib` (RC-extracted layout, ngspice; delay 50%-50%, transition 20-80%); sky130_fd_sc_hd__inv_1 from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (delay 50%-50%, transition 20-80%).

| Figure | egret_sc__inv_1 | sky130_fd_sc_hd__inv_1 |
|---|---:|---:|
| Area (um^2) | 3.28 | 3.75 |
| A capacitance (fF) | 2.34 | 2.30 |
| A rise / fall capacitance (fF) | 2.34 / 2.34 | 2.39 / 2.21 |
| Delay A to Y, Y rise / fall (ps) | 81.99 / 48.44 | 63.44 / 44.83 |
| Y transition rise / fall (ps) | 83.54 / 36.19 | 51.76 / 30.61 |
| Internal energy rise / fall (fJ) | 14.33 / -8.69 | 14.92 / -9.35 |
| Leakage, average (pW) | 115.43 | 5.33 |

Written by egret/views/datasheet.py from the Liberty files; do not edit.
