* Leakage power (W) per input state: VDD times the supply current with the inputs held
* (A TE as the measure's digits); one copy per state on its own supply, its high inputs
* on another source; read once the run has settled (every source is constant, so the
* run starts at the DC point and stays there; a floating Z sits where leakage puts it).
Vl11_p l11_p 0 {vdd}
Vl11_h l11_h 0 {vdd}
Xl11 l11_h l11_h 0 0 l11_p l11_p l11_z egret_sc__einvp_1
.meas tran l11_i find i(vl11_p) at={t3}
.meas tran leak_11 param='-vdd*l11_i'
Vl10_p l10_p 0 {vdd}
Vl10_h l10_h 0 {vdd}
Xl10 l10_h 0 0 0 l10_p l10_p l10_z egret_sc__einvp_1
.meas tran l10_i find i(vl10_p) at={t3}
.meas tran leak_10 param='-vdd*l10_i'
Vl01_p l01_p 0 {vdd}
Vl01_h l01_h 0 {vdd}
Xl01 0 l01_h 0 0 l01_p l01_p l01_z egret_sc__einvp_1
.meas tran l01_i find i(vl01_p) at={t3}
.meas tran leak_01 param='-vdd*l01_i'
Vl00_p l00_p 0 {vdd}
Vl00_h l00_h 0 {vdd}
Xl00 0 0 0 0 l00_p l00_p l00_z egret_sc__einvp_1
.meas tran l00_i find i(vl00_p) at={t3}
.meas tran leak_00 param='-vdd*l00_i'
