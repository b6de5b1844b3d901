* A0 -> X with A1 = 1, S = 0: X follows A0.  Measures, named a0_<Liberty entry>:
* delays 50%-50% (rising A0 to rising X, falling to falling), X transitions 20%-80%,
* internal energy per X edge (supply energy over the edge's window, less the leakage
* over it -- the settled current at its end -- less the half C*V^2 that stays on the
* load), the input capacitance (charge the A0 source gives over an edge, per volt) and
* X before, between and after the two edges (the arc's timing_sense).  A held-high input
* has its own source (_h), so its gate charge is not counted as the supply's.
Va0_p a0_p 0 {vdd}
Va0_h a0_h 0 {vdd}
Va0_i a0_i 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xa0 a0_i a0_h 0 0 0 a0_p a0_p a0_x egret_sc__mux2_1
Ca0 a0_x 0 {load}
.meas tran a0_y0 find v(a0_x) at={t1}
.meas tran a0_y1 find v(a0_x) at={t2}
.meas tran a0_y2 find v(a0_x) at={t3}
.meas tran a0_cell_rise trig v(a0_i) val={vdd/2} rise=1 targ v(a0_x) val={vdd/2} rise=1
.meas tran a0_cell_fall trig v(a0_i) val={vdd/2} fall=1 targ v(a0_x) val={vdd/2} fall=1
.meas tran a0_rise_transition trig v(a0_x) val={0.2*vdd} rise=1 targ v(a0_x) val={0.8*vdd} rise=1
.meas tran a0_fall_transition trig v(a0_x) val={0.8*vdd} fall=1 targ v(a0_x) val={0.2*vdd} fall=1
.meas tran a0_qr integ i(va0_p) from={t1} to={t2}
.meas tran a0_ir find i(va0_p) at={t2}
.meas tran a0_rise_power param='-vdd*(a0_qr - a0_ir*tw) - 0.5*load*vdd*vdd'
.meas tran a0_qf integ i(va0_p) from={t2} to={t3}
.meas tran a0_if find i(va0_p) at={t3}
.meas tran a0_fall_power param='-vdd*(a0_qf - a0_if*tw) - 0.5*load*vdd*vdd'
.meas tran a0_qir integ i(va0_i) from={t1} to={t2}
.meas tran a0_qif integ i(va0_i) from={t2} to={t3}
.meas tran a0_rise_capacitance param='-a0_qir/vdd'
.meas tran a0_fall_capacitance param='a0_qif/vdd'
