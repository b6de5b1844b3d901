* Leakage power (W) per input state: VDD times the supply current with A held (the
* measure's digit); one copy per state on its own supply, a high A on another source;
* read once the run has settled (every source is constant, so the run starts at the DC
* point and stays there).
Vl1_p l1_p 0 {vdd}
Vl1_h l1_h 0 {vdd}
Xl1 l1_h 0 0 l1_p l1_p l1_y egret_sc__inv_1
.meas tran l1_i find i(vl1_p) at={t3}
.meas tran leak_1 param='-vdd*l1_i'
Vl0_p l0_p 0 {vdd}
Xl0 0 0 0 l0_p l0_p l0_y egret_sc__inv_1
.meas tran l0_i find i(vl0_p) at={t3}
.meas tran leak_0 param='-vdd*l0_i'
