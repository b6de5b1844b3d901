* fall_transition: 80% to 20% of VDD on the falling output Y (input rising at t1).
Vft_p ft_p 0 {vdd}
Vft_a ft_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xft ft_a 0 0 ft_p ft_p ft_y egret_sc__inv_1
Cft ft_y 0 {load}
.meas tran fall_transition trig v(ft_y) val={0.8*vdd} fall=1 targ v(ft_y) val={0.2*vdd} fall=1
