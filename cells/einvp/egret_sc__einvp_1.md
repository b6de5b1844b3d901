# egret_sc__einvp_1

Function: Z = !A, high impedance while !TE. 6 sites, 2.76 um x 2.38 um.

Corner tt_025C_1v80; tables read at input slew 0.05 ns and output load 0.005 pF (plus the output pin's own capacitance where the Liberty gives one, as STA adds it), bilinear interpolation.
Ours from `egret_sc__einvp_1__tt_025C_1v80.lib` (RC-extracted layout, ngspice; delay 50%-50%, transition 20-80%); sky130_fd_sc_hd__einvp_1 from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (delay 50%-50%, transition 20-80%).

| Figure | egret_sc__einvp_1 | sky130_fd_sc_hd__einvp_1 | ours / hd |
|---|---:|---:|---:|
| Area (um^2) | 6.57 | 6.26 | 1.05 |
| A capacitance (fF) | 2.10 | 2.40 | 0.87 |
| A rise / fall capacitance (fF) | 2.10 / 2.09 | 2.53 / 2.28 | 0.83 / 0.92 |
| TE capacitance (fF) | 2.86 | 2.52 | 1.13 |
| TE rise / fall capacitance (fF) | 2.84 / 2.88 | 2.54 / 2.50 | 1.12 / 1.15 |
| A to Z: delay, Z rise / fall (ps) | 140.30 / 69.88 | 123.16 / 59.60 | 1.14 / 1.17 |
| A to Z: Z transition rise / fall (ps) | 167.77 / 63.60 | 128.80 / 46.76 | 1.30 / 1.36 |
| TE to Z enable: delay, Z z->1 / z->0 (ps) | 166.37 / 73.86 | 160.60 / 59.44 | 1.04 / 1.24 |
| TE to Z enable: Z transition rise / fall (ps) | 167.83 / 64.48 | 128.70 / 47.13 | 1.30 / 1.37 |
| TE to Z disable: delay, Z 0->z / 1->z (ps) | 2.14 / 63.43 | 13.31 / 114.15 | 0.16 / 0.56 |
| TE to Z disable: Z transition rise / fall (ps) | 0.00 / 0.00 | 0.00 / 0.00 | - / - |
| A to Z: internal energy, Z rise / fall (fJ) | 14.09 / -8.49 | 16.16 / -9.36 | 0.87 / 0.91 |
| TE to Z when !A: internal energy, Z rise / fall (fJ) | 13.35 / 7.13 | 20.31 / 6.53 | 0.66 / 1.09 |
| TE to Z when A: internal energy, Z rise / fall (fJ) | 6.71 / -5.85 | 5.93 / -6.03 | 1.13 / 0.97 |
| Leakage, average (pW) | 175.33 | 1.36 | 128.75 |

Written by egret/views/datasheet.py from the Liberty files; do not edit.
