* S -> X with A0 = 0, A1 = 1 (when !A0&A1): X follows S.  Measures as a0.sp, named sa1_.
Vsa1_p sa1_p 0 {vdd}
Vsa1_h sa1_h 0 {vdd}
Vsa1_i sa1_i 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xsa1 0 sa1_h sa1_i 0 0 sa1_p sa1_p sa1_x egret_sc__mux2_1
Csa1 sa1_x 0 {load}
.meas tran sa1_y0 find v(sa1_x) at={t1}
.meas tran sa1_y1 find v(sa1_x) at={t2}
.meas tran sa1_y2 find v(sa1_x) at={t3}
.meas tran sa1_cell_rise trig v(sa1_i) val={vdd/2} rise=1 targ v(sa1_x) val={vdd/2} rise=1
.meas tran sa1_cell_fall trig v(sa1_i) val={vdd/2} fall=1 targ v(sa1_x) val={vdd/2} fall=1
.meas tran sa1_rise_transition trig v(sa1_x) val={0.2*vdd} rise=1 targ v(sa1_x) val={0.8*vdd} rise=1
.meas tran sa1_fall_transition trig v(sa1_x) val={0.8*vdd} fall=1 targ v(sa1_x) val={0.2*vdd} fall=1
.meas tran sa1_qr integ i(vsa1_p) from={t1} to={t2}
.meas tran sa1_ir find i(vsa1_p) at={t2}
.meas tran sa1_rise_power param='-vdd*(sa1_qr - sa1_ir*tw) - 0.5*load*vdd*vdd'
.meas tran sa1_qf integ i(vsa1_p) from={t2} to={t3}
.meas tran sa1_if find i(vsa1_p) at={t3}
.meas tran sa1_fall_power param='-vdd*(sa1_qf - sa1_if*tw) - 0.5*load*vdd*vdd'
.meas tran sa1_qir integ i(vsa1_i) from={t1} to={t2}
.meas tran sa1_qif integ i(vsa1_i) from={t2} to={t3}
.meas tran sa1_rise_capacitance param='-sa1_qir/vdd'
.meas tran sa1_fall_capacitance param='sa1_qif/vdd'
