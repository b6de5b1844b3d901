# egret_sc__mux2_1

Function: X = (A0&!S) | (A1&S). 9 sites, 4.14 um x 2.38 um.

Corner tt_025C_1v80; tables read at input slew 0.05 ns and output load 0.005 pF (plus the output pin's own capacitance where the Liberty gives one, as STA adds it), bilinear interpolation.
Ours from `egret_sc__mux2_1__tt_025C_1v80.lib` (RC-extracted layout, ngspice; delay 50%-50%, transition 20-80%); sky130_fd_sc_hd__mux2_1 from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (delay 50%-50%, transition 20-80%).

| Figure | egret_sc__mux2_1 | sky130_fd_sc_hd__mux2_1 | ours / hd |
|---|---:|---:|---:|
| Area (um^2) | 9.85 | 11.26 | 0.88 |
| A0 capacitance (fF) | 2.06 | 1.56 | 1.32 |
| A0 rise / fall capacitance (fF) | 2.06 / 2.06 | 1.61 / 1.51 | 1.28 / 1.37 |
| A1 capacitance (fF) | 2.07 | 1.88 | 1.10 |
| A1 rise / fall capacitance (fF) | 2.08 / 2.07 | 1.96 / 1.80 | 1.06 / 1.15 |
| S capacitance (fF) | 3.88 | 3.40 | 1.14 |
| S rise / fall capacitance (fF) | 3.89 / 3.86 | 3.52 / 3.29 | 1.11 / 1.18 |
| A0 to X: delay, X rise / fall (ps) | 142.34 / 202.83 | 131.77 / 294.51 | 1.08 / 0.69 |
| A0 to X: X transition rise / fall (ps) | 92.17 / 60.88 | 62.18 / 67.64 | 1.48 / 0.90 |
| A1 to X: delay, X rise / fall (ps) | 157.16 / 235.03 | 134.41 / 305.44 | 1.17 / 0.77 |
| A1 to X: X transition rise / fall (ps) | 94.43 / 61.29 | 62.72 / 68.32 | 1.51 / 0.90 |
| S to X when !A0&A1: delay, X rise / fall (ps) | 154.78 / 233.48 | 139.27 / 321.99 | 1.11 / 0.73 |
| S to X when !A0&A1: X transition rise / fall (ps) | 91.87 / 60.95 | 60.56 / 67.98 | 1.52 / 0.90 |
| S to X when A0&!A1: delay, X rise / fall (ps) | 188.39 / 222.74 | 206.11 / 327.07 | 0.91 / 0.68 |
| S to X when A0&!A1: X transition rise / fall (ps) | 89.93 / 61.24 | 60.42 / 68.25 | 1.49 / 0.90 |
| A0 to X: internal energy, X rise / fall (fJ) | 13.23 / 9.40 | 16.78 / 3.03 | 0.79 / 3.10 |
| A1 to X: internal energy, X rise / fall (fJ) | 15.30 / 12.62 | 17.51 / 2.58 | 0.87 / 4.90 |
| S to X when !A0&A1: internal energy, X rise / fall (fJ) | 15.30 / 20.66 | 17.36 / 4.71 | 0.88 / 4.39 |
| S to X when A0&!A1: internal energy, X rise / fall (fJ) | 26.71 / 5.93 | 17.36 / 4.71 | 1.54 / 1.26 |
| Leakage, average (pW) | 342.25 | 4.03 | 84.97 |

Written by egret/views/datasheet.py from the Liberty files; do not edit.
