* rise_power: internal energy (J) of the output's rising edge: what the supply gives over
* the edge's window [t2, t3], less the leakage over it (the settled current at t3), less
* the half C*V^2 that stays on the load (Liberty counts that as switching power).
Vrp_p rp_p 0 {vdd}
Vrp_a rp_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xrp rp_a 0 0 rp_p rp_p rp_y egret_sc__inv_1
Crp rp_y 0 {load}
.meas tran rp_q integ i(vrp_p) from={t2} to={t3}
.meas tran rp_i find i(vrp_p) at={t3}
.meas tran rise_power param='-vdd*(rp_q - rp_i*tw) - 0.5*load*vdd*vdd'
