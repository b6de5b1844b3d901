* Input pin capacitance (F): charge the input source gives over a whole edge, per volt.
* Over a settled window the charge is the change of the pin's stored charge, Miller
* part included.  Rising edge: rise_capacitance; falling edge: fall_capacitance.
Vcp_p cp_p 0 {vdd}
Vcp_a cp_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xcp cp_a 0 0 cp_p cp_p cp_y egret_sc__inv_1
Ccp cp_y 0 {load}
.meas tran cp_qr integ i(vcp_a) from={t1} to={t2}
.meas tran cp_qf integ i(vcp_a) from={t2} to={t3}
.meas tran rise_capacitance param='-cp_qr/vdd'
.meas tran fall_capacitance param='cp_qf/vdd'
