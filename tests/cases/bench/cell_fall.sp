* cell_fall: 50% of the rising input to 50% of the falling output Y.
* cf_y0/cf_y1 show which way Y moves when A rises (sets the arc's timing_sense).
Vcf_p cf_p 0 {vdd}
Vcf_a cf_a 0 PWL(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)
Xcf cf_a 0 0 cf_p cf_p cf_y egret_sc__inv_1
Ccf cf_y 0 {load}
.meas tran cf_y0 find v(cf_y) at={t1}
.meas tran cf_y1 find v(cf_y) at={t2}
.meas tran cell_fall trig v(cf_a) val={vdd/2} rise=1 targ v(cf_y) val={vdd/2} fall=1
