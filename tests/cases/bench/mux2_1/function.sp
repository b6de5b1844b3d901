* The function and its drive per input state (A0 A1 S as the measure's digits): X through
* 1 Mohm to a VDD/2 source; a driven X sits near a rail, a floating one at VDD/2.
* lvl_<state> is X's voltage once the run has settled.
Vf111_p f111_p 0 {vdd}
Xf111 f111_p f111_p f111_p 0 0 f111_p f111_p f111_x egret_sc__mux2_1
Rf111 f111_x f111_m 1meg
Vf111_m f111_m 0 {vdd/2}
.meas tran lvl_111 find v(f111_x) at={t3}
Vf110_p f110_p 0 {vdd}
Xf110 f110_p f110_p 0 0 0 f110_p f110_p f110_x egret_sc__mux2_1
Rf110 f110_x f110_m 1meg
Vf110_m f110_m 0 {vdd/2}
.meas tran lvl_110 find v(f110_x) at={t3}
Vf101_p f101_p 0 {vdd}
Xf101 f101_p 0 f101_p 0 0 f101_p f101_p f101_x egret_sc__mux2_1
Rf101 f101_x f101_m 1meg
Vf101_m f101_m 0 {vdd/2}
.meas tran lvl_101 find v(f101_x) at={t3}
Vf100_p f100_p 0 {vdd}
Xf100 f100_p 0 0 0 0 f100_p f100_p f100_x egret_sc__mux2_1
Rf100 f100_x f100_m 1meg
Vf100_m f100_m 0 {vdd/2}
.meas tran lvl_100 find v(f100_x) at={t3}
Vf011_p f011_p 0 {vdd}
Xf011 0 f011_p f011_p 0 0 f011_p f011_p f011_x egret_sc__mux2_1
Rf011 f011_x f011_m 1meg
Vf011_m f011_m 0 {vdd/2}
.meas tran lvl_011 find v(f011_x) at={t3}
Vf010_p f010_p 0 {vdd}
Xf010 0 f010_p 0 0 0 f010_p f010_p f010_x egret_sc__mux2_1
Rf010 f010_x f010_m 1meg
Vf010_m f010_m 0 {vdd/2}
.meas tran lvl_010 find v(f010_x) at={t3}
Vf001_p f001_p 0 {vdd}
Xf001 0 0 f001_p 0 0 f001_p f001_p f001_x egret_sc__mux2_1
Rf001 f001_x f001_m 1meg
Vf001_m f001_m 0 {vdd/2}
.meas tran lvl_001 find v(f001_x) at={t3}
Vf000_p f000_p 0 {vdd}
Xf000 0 0 0 0 0 f000_p f000_p f000_x egret_sc__mux2_1
Rf000 f000_x f000_m 1meg
Vf000_m f000_m 0 {vdd/2}
.meas tran lvl_000 find v(f000_x) at={t3}
