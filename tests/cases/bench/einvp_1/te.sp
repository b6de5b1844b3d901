* TE's capacitance (F), A = 0, Z on its load: charge the TE source gives over its rising
* edge (t1, Z enabled) and its falling edge (t2, Z released), per volt.
Vte_p te_p 0 {vdd}
Vte_t te_t 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xte 0 te_t 0 0 te_p te_p te_z egret_sc__einvp_1
Cte te_z 0 {load}
.meas tran te_qr integ i(vte_t) from={t1} to={t2}
.meas tran te_qf integ i(vte_t) from={t2} to={t3}
.meas tran te_rise_capacitance param='-te_qr/vdd'
.meas tran te_fall_capacitance param='te_qf/vdd'
