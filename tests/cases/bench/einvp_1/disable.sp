* three_state_disable, TE -> Z: TE = 1 drives Z, TE falls at t2.
*
* Delay: a source holds Z 10% of VDD off the rail it is driven to; the delay runs from
* TE's 50% to where the current through that source has fallen to half its value just
* before the edge (so the load does not matter).  That value comes from a twin copy whose
* TE stays high (the same DC point); B-source d_<deck> = i(hold) - i(twin)/2 crosses 0
* there.  dis0: A = 1, Z driven low, held at 0.1*VDD: 0 -> Z, cell_rise.  dis1: A = 0,
* Z driven high, held at 0.9*VDD: 1 -> Z, cell_fall.
*
* Energy: a third copy with Z on its load only: supply energy over [t2, t3] less the
* leakage (settled current at t3).  Z keeps its charge (the net does not switch), so no
* C*V^2/2 is taken off.  dis0: rise_power of `when : "A"`; dis1: fall_power of `when : "!A"`.
Vdis0_p dis0_p 0 {vdd}
Vdis0_t dis0_t 0 PWL(0 {vdd} {t2} {vdd} {t2+r} 0)
Vdis0_a dis0_a 0 {vdd}
Xdis0 dis0_a dis0_t 0 0 dis0_p dis0_p dis0_z egret_sc__einvp_1
Vdis0_h dis0_z 0 {0.1*vdd}
Xdis0w dis0_a dis0_p 0 0 dis0_p dis0_p dis0_w egret_sc__einvp_1
Vdis0_w dis0_w 0 {0.1*vdd}
Bdis0 d_dis0 0 V=i(vdis0_h)-0.5*i(vdis0_w)
.meas tran dis0_cell_rise trig v(dis0_t) val={vdd/2} fall=1 td={t2} targ v(d_dis0) val=0 cross=1 td={t2}
Vdis0e_p dis0e_p 0 {vdd}
Xdis0e dis0_a dis0_t 0 0 dis0e_p dis0e_p dis0e_z egret_sc__einvp_1
Cdis0e dis0e_z 0 {load}
.meas tran dis0_q integ i(vdis0e_p) from={t2} to={t3}
.meas tran dis0_i find i(vdis0e_p) at={t3}
.meas tran dis0_rise_power param='-vdd*(dis0_q - dis0_i*tw)'

Vdis1_p dis1_p 0 {vdd}
Vdis1_t dis1_t 0 PWL(0 {vdd} {t2} {vdd} {t2+r} 0)
Xdis1 0 dis1_t 0 0 dis1_p dis1_p dis1_z egret_sc__einvp_1
Vdis1_h dis1_z 0 {0.9*vdd}
Xdis1w 0 dis1_p 0 0 dis1_p dis1_p dis1_w egret_sc__einvp_1
Vdis1_w dis1_w 0 {0.9*vdd}
Bdis1 d_dis1 0 V=i(vdis1_h)-0.5*i(vdis1_w)
.meas tran dis1_cell_fall trig v(dis1_t) val={vdd/2} fall=1 td={t2} targ v(d_dis1) val=0 cross=1 td={t2}
Vdis1e_p dis1e_p 0 {vdd}
Xdis1e 0 dis1_t 0 0 dis1e_p dis1e_p dis1e_z egret_sc__einvp_1
Cdis1e dis1e_z 0 {load}
.meas tran dis1_q integ i(vdis1e_p) from={t2} to={t3}
.meas tran dis1_i find i(vdis1e_p) at={t3}
.meas tran dis1_fall_power param='-vdd*(dis1_q - dis1_i*tw)'
