* egret plain bench, a D flip-flop: the clock's energy per cycle with D held, and the
* CLK and D pin capacitances, at each CLK slew of energy.pts (D's edges take the same
* slew); written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR); energy.pts gives the slews (np
* points; vector cs, s, with one spare entry).
*
* Clock energy (J): copies e0 (D = 0) and e1 (D = 1); a fast CLK pulse at t0 (10 ps slew)
* loads D into Q, then one CLK period of 2 ph at the point's slew follows: a rise window
* from the start of CLK's rise (tc2) to the start of its fall and a fall window from there
* to the start of the next rise, where the run ends.  Each window's energy is VDD times the
* supply charge over it less the leakage over it (the settled current 50 ps before its
* end -- at the end itself the next ramp has begun -- times its length), so rise + fall is
* one cycle's energy less its leakage, what the Liberty's CLK rise_power + fall_power
* should add to.  Q must sit at D (within 10% of VDD) at the end, else the deck says so
* (en_bad_<point>).
* Capacitance (F): the charge the CLK source gives over each window (e0, e1), per volt; D's
* the same from copies c0 (CLK held low) and c1 (CLK held high), D rising at tc2 and
* falling ph later, over the same windows.  No load on Q.  The supply current's spikes are
* narrower than what the transient's error control follows: the time step is held to
* 1 ps (plus rc/100 for slow ramps), where these figures settle to 0.2%.
.include corner.inc
.param cslew=10p
.param rc={cslew/0.6} fr={10p/0.6} ph={rc+1n} t0=0.1n
.param tc2={t0+1n+rc/2} tc3={tc2+2*ph}
.csparam vdd={vdd}
.csparam ph={ph}
.csparam r2={tc2-rc/2}
.csparam f2={tc2+ph-rc/2}
.csparam r3={tc3-rc/2}
.csparam f2s={tc2+ph-rc/2-50p}
.csparam r3s={tc3-rc/2-50p}
.csparam tstop={tc3-rc/2+10p}
.csparam tmx={1p+rc/100}

Vc clk 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {tc2-rc/2} 0 {tc2+rc/2} {vdd} {tc2+ph-rc/2} {vdd} {tc2+ph+rc/2} 0 {tc3-rc/2} 0 {tc3+rc/2} {vdd})
Vp0 p0 0 {vdd}
Xe0 clk 0 q0 0 0 p0 p0 dff
* e1's own clock source (the same wave), so that Vc's charge is e0's alone
Vc1 clk1 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {tc2-rc/2} 0 {tc2+rc/2} {vdd} {tc2+ph-rc/2} {vdd} {tc2+ph+rc/2} 0 {tc3-rc/2} 0 {tc3+rc/2} {vdd})
Vp1 p1 0 {vdd}
Vh h 0 {vdd}
Xe1 clk1 h q1 0 0 p1 p1 dff
Vd0 d0 0 PWL(0 0 {tc2-rc/2} 0 {tc2+rc/2} {vdd} {tc2+ph-rc/2} {vdd} {tc2+ph+rc/2} 0)
Xc0 0 d0 qc0 0 0 h h dff
Vd1 d1 0 PWL(0 0 {tc2-rc/2} 0 {tc2+rc/2} {vdd} {tc2+ph-rc/2} {vdd} {tc2+ph+rc/2} 0)
Xc1 h d1 qc1 0 0 h h dff

.option reltol=1e-4
.control
.include energy.pts
let k = 0
while k < np
  let x = cs[k]
  alterparam cslew = $&x
  reset
  tran 1p $&tstop 0 $&tmx
  let tw = ph
  meas tran q0r integ i(vp0) from=$&r2 to=$&f2
  meas tran i0r find i(vp0) at=$&f2s
  meas tran q0f integ i(vp0) from=$&f2 to=$&r3
  meas tran i0f find i(vp0) at=$&r3s
  meas tran q1r integ i(vp1) from=$&r2 to=$&f2
  meas tran i1r find i(vp1) at=$&f2s
  meas tran q1f integ i(vp1) from=$&f2 to=$&r3
  meas tran i1f find i(vp1) at=$&r3s
  meas tran qcr integ i(vc) from=$&r2 to=$&f2
  meas tran qcf integ i(vc) from=$&f2 to=$&r3
  meas tran qc1r integ i(vc1) from=$&r2 to=$&f2
  meas tran qc1f integ i(vc1) from=$&f2 to=$&r3
  meas tran qd0r integ i(vd0) from=$&r2 to=$&f2
  meas tran qd0f integ i(vd0) from=$&f2 to=$&r3
  meas tran qd1r integ i(vd1) from=$&r2 to=$&f2
  meas tran qd1f integ i(vd1) from=$&f2 to=$&r3
  meas tran z0 find v(q0) at=$&r3s
  meas tran z1 find v(q1) at=$&r3s
  if (z0 gt 0.1 * vdd) or (z1 lt 0.9 * vdd)
    echo "en_bad_$&k = 1"
  end
  let e = -vdd * (q0r - i0r * tw)
  echo "clk_rise_energy_d0_$&k = $&e"
  let e = -vdd * (q0f - i0f * tw)
  echo "clk_fall_energy_d0_$&k = $&e"
  let e = -vdd * (q1r - i1r * tw)
  echo "clk_rise_energy_d1_$&k = $&e"
  let e = -vdd * (q1f - i1f * tw)
  echo "clk_fall_energy_d1_$&k = $&e"
  let c = -qcr / vdd
  echo "clk_rise_capacitance_d0_$&k = $&c"
  let c = qcf / vdd
  echo "clk_fall_capacitance_d0_$&k = $&c"
  let c = -qc1r / vdd
  echo "clk_rise_capacitance_d1_$&k = $&c"
  let c = qc1f / vdd
  echo "clk_fall_capacitance_d1_$&k = $&c"
  let c = -qd0r / vdd
  echo "d_rise_capacitance_clk0_$&k = $&c"
  let c = qd0f / vdd
  echo "d_fall_capacitance_clk0_$&k = $&c"
  let c = -qd1r / vdd
  echo "d_rise_capacitance_clk1_$&k = $&c"
  let c = qd1f / vdd
  echo "d_fall_capacitance_clk1_$&k = $&c"
  destroy all
  let k = k + 1
end
.endc
.end
