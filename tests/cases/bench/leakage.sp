* Leakage power (W) per input state: VDD times the supply current with A held.
* Two copies, A low and A high, each on its own supply; read once the run has settled.
Vl0_p l0_p 0 {vdd}
Xl0 0 0 0 l0_p l0_p l0_y egret_sc__inv_1
Vl1_p l1_p 0 {vdd}
Vl1_a l1_a 0 {vdd}
Xl1 l1_a 0 0 l1_p l1_p l1_y egret_sc__inv_1
.meas tran l0_i find i(vl0_p) at={t3}
.meas tran l1_i find i(vl1_p) at={t3}
.meas tran leakage_a0 param='-vdd*l0_i'
.meas tran leakage_a1 param='-vdd*l1_i'
