* The function and its drive per input state (A as the measure's digit): Y through 1 Mohm
* to a VDD/2 source; a driven Y sits near a rail, a floating one at VDD/2.  lvl_<state>
* is Y's voltage once the run has settled.
Vf1_p f1_p 0 {vdd}
Xf1 f1_p 0 0 f1_p f1_p f1_y egret_sc__inv_1
Rf1 f1_y f1_m 1meg
Vf1_m f1_m 0 {vdd/2}
.meas tran lvl_1 find v(f1_y) at={t3}
Vf0_p f0_p 0 {vdd}
Xf0 0 0 0 f0_p f0_p f0_y egret_sc__inv_1
Rf0 f0_y f0_m 1meg
Vf0_m f0_m 0 {vdd/2}
.meas tran lvl_0 find v(f0_y) at={t3}
