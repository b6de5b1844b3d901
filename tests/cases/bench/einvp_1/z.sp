* Z's own capacitance (F) while it floats (TE = 0, A = 0): charge a source ramping Z up
* (t1) and down (t2) gives over each edge, per volt.  The Liberty need not state it; where
* it does, STA adds it to the net's load.
Vz_p z_p 0 {vdd}
Vz_z z_z 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xz 0 0 0 0 z_p z_p z_z egret_sc__einvp_1
.meas tran z_qr integ i(vz_z) from={t1} to={t2}
.meas tran z_qf integ i(vz_z) from={t2} to={t3}
.meas tran z_rise_capacitance param='-z_qr/vdd'
.meas tran z_fall_capacitance param='z_qf/vdd'
