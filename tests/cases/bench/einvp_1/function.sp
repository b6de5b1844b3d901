* The function and its drive per input state (A TE as the measure's digits): Z through
* 1 Mohm to a VDD/2 source; a driven Z sits near a rail, a floating one at VDD/2.
* lvl_<state> is Z's voltage once the run has settled.
Vf11_p f11_p 0 {vdd}
Xf11 f11_p f11_p 0 0 f11_p f11_p f11_z egret_sc__einvp_1
Rf11 f11_z f11_m 1meg
Vf11_m f11_m 0 {vdd/2}
.meas tran lvl_11 find v(f11_z) at={t3}
Vf10_p f10_p 0 {vdd}
Xf10 f10_p 0 0 0 f10_p f10_p f10_z egret_sc__einvp_1
Rf10 f10_z f10_m 1meg
Vf10_m f10_m 0 {vdd/2}
.meas tran lvl_10 find v(f10_z) at={t3}
Vf01_p f01_p 0 {vdd}
Xf01 0 f01_p 0 0 f01_p f01_p f01_z egret_sc__einvp_1
Rf01 f01_z f01_m 1meg
Vf01_m f01_m 0 {vdd/2}
.meas tran lvl_01 find v(f01_z) at={t3}
Vf00_p f00_p 0 {vdd}
Xf00 0 0 0 0 f00_p f00_p f00_z egret_sc__einvp_1
Rf00 f00_z f00_m 1meg
Vf00_m f00_m 0 {vdd/2}
.meas tran lvl_00 find v(f00_z) at={t3}
