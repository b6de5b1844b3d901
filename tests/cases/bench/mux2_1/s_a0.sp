* S -> X with A0 = 1, A1 = 0 (when A0&!A1): X = !S, so X falls on the rising S (at t1)
* and rises on the falling S (at t2).  Measures as a0.sp, named sa0_.
Vsa0_p sa0_p 0 {vdd}
Vsa0_h sa0_h 0 {vdd}
Vsa0_i sa0_i 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xsa0 sa0_h 0 sa0_i 0 0 sa0_p sa0_p sa0_x egret_sc__mux2_1
Csa0 sa0_x 0 {load}
.meas tran sa0_y0 find v(sa0_x) at={t1}
.meas tran sa0_y1 find v(sa0_x) at={t2}
.meas tran sa0_y2 find v(sa0_x) at={t3}
.meas tran sa0_cell_fall trig v(sa0_i) val={vdd/2} rise=1 targ v(sa0_x) val={vdd/2} fall=1
.meas tran sa0_cell_rise trig v(sa0_i) val={vdd/2} fall=1 targ v(sa0_x) val={vdd/2} rise=1
.meas tran sa0_fall_transition trig v(sa0_x) val={0.8*vdd} fall=1 targ v(sa0_x) val={0.2*vdd} fall=1
.meas tran sa0_rise_transition trig v(sa0_x) val={0.2*vdd} rise=1 targ v(sa0_x) val={0.8*vdd} rise=1
.meas tran sa0_qf integ i(vsa0_p) from={t1} to={t2}
.meas tran sa0_if find i(vsa0_p) at={t2}
.meas tran sa0_fall_power param='-vdd*(sa0_qf - sa0_if*tw) - 0.5*load*vdd*vdd'
.meas tran sa0_qr integ i(vsa0_p) from={t2} to={t3}
.meas tran sa0_ir find i(vsa0_p) at={t3}
.meas tran sa0_rise_power param='-vdd*(sa0_qr - sa0_ir*tw) - 0.5*load*vdd*vdd'
.meas tran sa0_qir integ i(vsa0_i) from={t1} to={t2}
.meas tran sa0_qif integ i(vsa0_i) from={t2} to={t3}
.meas tran sa0_rise_capacitance param='-sa0_qir/vdd'
.meas tran sa0_fall_capacitance param='sa0_qif/vdd'
