* Leakage power (W) per input state: VDD times the supply current with the inputs held
* (A0 A1 S as the measure's digits); one copy per state on its own supply, its high
* inputs on another source; read once the run has settled (every source is constant,
* so the run starts at the DC point and stays there).
Vl111_p l111_p 0 {vdd}
Vl111_h l111_h 0 {vdd}
Xl111 l111_h l111_h l111_h 0 0 l111_p l111_p l111_x egret_sc__mux2_1
.meas tran l111_i find i(vl111_p) at={t3}
.meas tran leak_111 param='-vdd*l111_i'
Vl110_p l110_p 0 {vdd}
Vl110_h l110_h 0 {vdd}
Xl110 l110_h l110_h 0 0 0 l110_p l110_p l110_x egret_sc__mux2_1
.meas tran l110_i find i(vl110_p) at={t3}
.meas tran leak_110 param='-vdd*l110_i'
Vl101_p l101_p 0 {vdd}
Vl101_h l101_h 0 {vdd}
Xl101 l101_h 0 l101_h 0 0 l101_p l101_p l101_x egret_sc__mux2_1
.meas tran l101_i find i(vl101_p) at={t3}
.meas tran leak_101 param='-vdd*l101_i'
Vl100_p l100_p 0 {vdd}
Vl100_h l100_h 0 {vdd}
Xl100 l100_h 0 0 0 0 l100_p l100_p l100_x egret_sc__mux2_1
.meas tran l100_i find i(vl100_p) at={t3}
.meas tran leak_100 param='-vdd*l100_i'
Vl011_p l011_p 0 {vdd}
Vl011_h l011_h 0 {vdd}
Xl011 0 l011_h l011_h 0 0 l011_p l011_p l011_x egret_sc__mux2_1
.meas tran l011_i find i(vl011_p) at={t3}
.meas tran leak_011 param='-vdd*l011_i'
Vl010_p l010_p 0 {vdd}
Vl010_h l010_h 0 {vdd}
Xl010 0 l010_h 0 0 0 l010_p l010_p l010_x egret_sc__mux2_1
.meas tran l010_i find i(vl010_p) at={t3}
.meas tran leak_010 param='-vdd*l010_i'
Vl001_p l001_p 0 {vdd}
Vl001_h l001_h 0 {vdd}
Xl001 0 0 l001_h 0 0 l001_p l001_p l001_x egret_sc__mux2_1
.meas tran l001_i find i(vl001_p) at={t3}
.meas tran leak_001 param='-vdd*l001_i'
Vl000_p l000_p 0 {vdd}
Vl000_h l000_h 0 {vdd}
Xl000 0 0 0 0 0 l000_p l000_p l000_x egret_sc__mux2_1
.meas tran l000_i find i(vl000_p) at={t3}
.meas tran leak_000 param='-vdd*l000_i'
