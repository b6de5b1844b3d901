# Unmet figures

One row per figure the library does not meet yet. CI prints this file every run; no release is cut while a row stands.

| figure | goal | measured | issue |
|---|---|---|---|
| calibration: leakage of our characterizer on the kit's hd inv_1 netlist against hd's tt Liberty | within 20% per input state | A: 0.57, !A: 17.7 (ours / kit). The installed models leak mostly through the off device's drain junction to the body pin; hd's figures show only the channel. | 5 |
| area: egret_sc__einvp_1 | at most 7/8 of hd einvp_1 (5 sites, 5.47 um^2) | 6 sites, 6.57 um^2 (1.05 x hd). Five sites need a met1 join on Z, which leaves A no mcon site for the router (README, the row generator). | 6 |
| calibration (mux2_1, einvp_1): the kit's spice netlists — our characterizer on the kit's hd netlists against hd's tt Liberty | within 20% at hd's index points (3,3), (4,4) and the block's SDC point | ours/kit: mux2_1 cell_fall 0.71-0.78 and fall_transition 0.73-0.79 (every arc), S negative cell_rise 0.78-0.86, internal power 0.01-3.99 (all but S A0&!A1 rise_power), pin capacitances 0.56-0.72; einvp_1 TE disabling-edge power 0.41-0.49, TE/A and A fall_power -1.79..2.13, enable fall_transition 0.78-0.88, disable cell_fall 0.59-0.66, TE capacitances 0.73-0.76. The kit's spice netlists carry no junction areas or wiring capacitance; on Magic's C extraction of the kit's layouts the same bench meets these timing figures (mux2_1 rise_transition 1.20-1.23 aside). Output power also differs by convention: hd books an input edge that switches no output on the input pin, which we do not write. | 6 |
| calibration (einvp_1): three_state_disable 0->Z delay | within 20% (as above) | ours/kit -0.82 to -0.19 (ours -13 to -3 ps, hd +13 to +16 ps): with Z held at 0.1 VDD, the pull-down's current halves while TE still has half its overdrive, before TE's 50%; hd's convention is not documented. | 6 |
| calibration (mux2_1, einvp_1): leakage | within 20% per input state | ours/kit mux2_1 2.4-21.6, einvp_1 3.8-14.3: as for inv_1, the installed models leak mostly through the off devices' drain junctions to the body pins. | 6 |
| area: egret_sc__tgff_1 | at most 0.8 x hd dfxtp_1 (14 sites, 15.33 um^2) | 24 sites, 26.28 um^2 (1.31 x hd). The 2.38 um row has one band of poly contacts: each of the four transmission and keeper clock lines changes net between the rows and needs a pad on each side, and with the keepers, inverters and eight band crossings the band holds 14 pads and 8 crossings, each 0.34-0.54 um from the next (README, the TGFF). | 7 |
| area: egret_sc__acff_1 | at most 0.8 x hd dfxtp_1 (14 sites, 15.33 um^2) | 26 sites, 28.46 um^2 (1.42 x hd). 14 poly lines in the 2.38 um row's one band of poly contacts: the adaptive-coupling nodes a1/b1 swap rows between the two DB lines and cross, the slave keeper's adaptive pair breaks the p row, the long nets (a1, b1, DB, M, MB, CLK, S, Q, F) fill the four met1 tracks the rails leave, and each pin keeps a track free above it for a router's via (README, the ACFF). | 8 |
| calibration (tgff_1 against hd dfxtp_1): CLK -> Q on the kit's spice netlist — our sequential characterizer (egret.char.seq) on the kit's dfxtp_1 netlist against hd's tt Liberty | within 20% or 20 ps at hd's index points inside our tables (7 slews x 6 loads) | ours/kit cell_rise 0.55-0.94 (31 of 42 points off), cell_fall 0.51-0.75 (all 42); the transitions meet. The kit's spice netlist carries no junction areas or wiring capacitance: on Magic's R+C extraction of the kit's layout the same characterizer gives cell_rise 0.93-1.16 and cell_fall 0.95-1.05 (all within), and rise_transition 1.27-1.34. | 7 |
| calibration (tgff_1 against hd dfxtp_1): setup and hold — as above | within 20% or 20 ps at hd's 3 x 3 points (CLK slew x D slew) | on the kit's netlist 21 of 36 figures off, ours - hd -109..+101 ps; on Magic's R+C extraction of the kit's layout 11 of 36, by up to 56 ps, 9 of them at a 1.5 ns CLK slew, where ours put the sampling window 20-56 ps earlier than hd's (setup larger, hold smaller). hd's criterion beyond violation_delay_degrade_pct 10 is not documented. | 7 |
| pin access: egret_sc__mux2_1 | every signal pin takes a router's mcon centred on a li1 grid point, its met1 pad met1.2 clear of the cell's other met1 (egret.signoff.access) | `S`, `X`: no grid point holds the whole mcon (S li1 1.035-1.205 about x 1.15, X 3.795-3.965 about 3.91); the block routes through other access points. | 18 |
| pin access: egret_sc__einvp_1 | as above | `Z`: no grid point holds the whole mcon (li1 0.175-0.345 about x 0.23). | 18 |
