* A -> Y: Y = !A, so Y falls on the rising A (at t1) and rises on the falling
* A (at t2).  Measures, named a_<Liberty entry>: delays 50%-50%, Y transitions 20%-80%,
* internal energy per Y edge (supply energy over the edge's window, less the leakage over
* it -- the settled current at its end -- less the half C*V^2 that stays on the load), A's
* capacitance (charge the A source gives over an edge, per volt) and Y before, between and
* after the two edges (the arc's timing_sense).
Va_p a_p 0 {vdd}
Va_i a_i 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xa a_i 0 0 a_p a_p a_y egret_sc__inv_1
Ca a_y 0 {load}
.meas tran a_y0 find v(a_y) at={t1}
.meas tran a_y1 find v(a_y) at={t2}
.meas tran a_y2 find v(a_y) at={t3}
.meas tran a_cell_fall trig v(a_i) val={vdd/2} rise=1 targ v(a_y) val={vdd/2} fall=1
.meas tran a_cell_rise trig v(a_i) val={vdd/2} fall=1 targ v(a_y) val={vdd/2} rise=1
.meas tran a_fall_transition trig v(a_y) val={0.8*vdd} fall=1 targ v(a_y) val={0.2*vdd} fall=1
.meas tran a_rise_transition trig v(a_y) val={0.2*vdd} rise=1 targ v(a_y) val={0.8*vdd} rise=1
.meas tran a_qf integ i(va_p) from={t1} to={t2}
.meas tran a_if find i(va_p) at={t2}
.meas tran a_fall_power param='-vdd*(a_qf - a_if*tw) - 0.5*load*vdd*vdd'
.meas tran a_qr integ i(va_p) from={t2} to={t3}
.meas tran a_ir find i(va_p) at={t3}
.meas tran a_rise_power param='-vdd*(a_qr - a_ir*tw) - 0.5*load*vdd*vdd'
.meas tran a_qir integ i(va_i) from={t1} to={t2}
.meas tran a_qif integ i(va_i) from={t2} to={t3}
.meas tran a_rise_capacitance param='-a_qir/vdd'
.meas tran a_fall_capacitance param='a_qif/vdd'
