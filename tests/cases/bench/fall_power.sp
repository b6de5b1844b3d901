* fall_power: internal energy (J) of the output's falling edge, window [t1, t2]: supply
* energy less leakage (settled current at t2) less half C*V^2 of the load, as rise_power.
Vfp_p fp_p 0 {vdd}
Vfp_a fp_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xfp fp_a 0 0 fp_p fp_p fp_y egret_sc__inv_1
Cfp fp_y 0 {load}
.meas tran fp_q integ i(vfp_p) from={t1} to={t2}
.meas tran fp_i find i(vfp_p) at={t2}
.meas tran fall_power param='-vdd*(fp_q - fp_i*tw) - 0.5*load*vdd*vdd'
