* rise_transition: 20% to 80% of VDD on the rising output Y (input falling at t2).
Vrt_p rt_p 0 {vdd}
Vrt_a rt_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xrt rt_a 0 0 rt_p rt_p rt_y egret_sc__inv_1
Crt rt_y 0 {load}
.meas tran rise_transition trig v(rt_y) val={0.2*vdd} rise=1 targ v(rt_y) val={0.8*vdd} rise=1
