* three_state_enable, TE -> Z.  Z is first driven to the level opposite the one measured
* (TE = 1), TE falls at t1 and Z floats on its load, A takes its measuring value at tm,
* then TE rises at t2 and Z is driven: delay TE 50% -> Z 50%, Z's transition 20%-80%,
* internal energy over [t2, t3] as in a.sp (less the leakage, less half C*V^2 of the load).
* en1: A = 0, Z z -> 1 (cell_rise, rise_transition; rise_power of `when : "!A"`).
Ven1_p en1_p 0 {vdd}
Ven1_t en1_t 0 PWL(0 {vdd} {t1} {vdd} {t1+r} 0 {t2} 0 {t2+r} {vdd})
Ven1_a en1_a 0 PWL(0 {vdd} {tm} {vdd} {tm+r} 0)
Xen1 en1_a en1_t 0 0 en1_p en1_p en1_z egret_sc__einvp_1
Cen1 en1_z 0 {load}
.meas tran en1_cell_rise trig v(en1_t) val={vdd/2} rise=1 td={t2} targ v(en1_z) val={vdd/2} rise=1 td={t2}
.meas tran en1_rise_transition trig v(en1_z) val={0.2*vdd} rise=1 td={t2} targ v(en1_z) val={0.8*vdd} rise=1 td={t2}
.meas tran en1_q integ i(ven1_p) from={t2} to={t3}
.meas tran en1_i find i(ven1_p) at={t3}
.meas tran en1_rise_power param='-vdd*(en1_q - en1_i*tw) - 0.5*load*vdd*vdd'
* en0: A = 1, Z z -> 0 (cell_fall, fall_transition; fall_power of `when : "A"`).
Ven0_p en0_p 0 {vdd}
Ven0_t en0_t 0 PWL(0 {vdd} {t1} {vdd} {t1+r} 0 {t2} 0 {t2+r} {vdd})
Ven0_a en0_a 0 PWL(0 0 {tm} 0 {tm+r} {vdd})
Xen0 en0_a en0_t 0 0 en0_p en0_p en0_z egret_sc__einvp_1
Cen0 en0_z 0 {load}
.meas tran en0_cell_fall trig v(en0_t) val={vdd/2} rise=1 td={t2} targ v(en0_z) val={vdd/2} fall=1 td={t2}
.meas tran en0_fall_transition trig v(en0_z) val={0.8*vdd} fall=1 td={t2} targ v(en0_z) val={0.2*vdd} fall=1 td={t2}
.meas tran en0_q integ i(ven0_p) from={t2} to={t3}
.meas tran en0_i find i(ven0_p) at={t3}
.meas tran en0_fall_power param='-vdd*(en0_q - en0_i*tw) - 0.5*load*vdd*vdd'
