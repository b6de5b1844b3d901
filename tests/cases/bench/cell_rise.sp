* cell_rise: 50% of the falling input to 50% of the rising output Y.
* cr_y1/cr_y2 show which way Y moves when A falls (the mirror of cell_fall's check).
Vcr_p cr_p 0 {vdd}
Vcr_a cr_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xcr cr_a 0 0 cr_p cr_p cr_y egret_sc__inv_1
Ccr cr_y 0 {load}
.meas tran cr_y1 find v(cr_y) at={t2}
.meas tran cr_y2 find v(cr_y) at={t3}
.meas tran cell_rise trig v(cr_a) val={vdd/2} fall=1 targ v(cr_y) val={vdd/2} rise=1
