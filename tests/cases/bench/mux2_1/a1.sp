* A1 -> X with A0 = 1, S = 1: X follows A1.  Measures as a0.sp, named a1_<Liberty entry>.
Va1_p a1_p 0 {vdd}
Va1_h a1_h 0 {vdd}
Va1_i a1_i 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xa1 a1_h a1_i a1_h 0 0 a1_p a1_p a1_x egret_sc__mux2_1
Ca1 a1_x 0 {load}
.meas tran a1_y0 find v(a1_x) at={t1}
.meas tran a1_y1 find v(a1_x) at={t2}
.meas tran a1_y2 find v(a1_x) at={t3}
.meas tran a1_cell_rise trig v(a1_i) val={vdd/2} rise=1 targ v(a1_x) val={vdd/2} rise=1
.meas tran a1_cell_fall trig v(a1_i) val={vdd/2} fall=1 targ v(a1_x) val={vdd/2} fall=1
.meas tran a1_rise_transition trig v(a1_x) val={0.2*vdd} rise=1 targ v(a1_x) val={0.8*vdd} rise=1
.meas tran a1_fall_transition trig v(a1_x) val={0.8*vdd} fall=1 targ v(a1_x) val={0.2*vdd} fall=1
.meas tran a1_qr integ i(va1_p) from={t1} to={t2}
.meas tran a1_ir find i(va1_p) at={t2}
.meas tran a1_rise_power param='-vdd*(a1_qr - a1_ir*tw) - 0.5*load*vdd*vdd'
.meas tran a1_qf integ i(va1_p) from={t2} to={t3}
.meas tran a1_if find i(va1_p) at={t3}
.meas tran a1_fall_power param='-vdd*(a1_qf - a1_if*tw) - 0.5*load*vdd*vdd'
.meas tran a1_qir integ i(va1_i) from={t1} to={t2}
.meas tran a1_qif integ i(va1_i) from={t2} to={t3}
.meas tran a1_rise_capacitance param='-a1_qir/vdd'
.meas tran a1_fall_capacitance param='a1_qif/vdd'
