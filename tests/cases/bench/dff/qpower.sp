* egret plain bench, a D flip-flop: the supply energy of a CLK rise that moves Q (Q
* rising, then Q falling) and of the same CLK rise with D held (Q holding, D = 0 and
* D = 1), at each (CLK slew, load on Q) point of qpower.pts; written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR); qpower.pts gives the points (np of
* them; vectors cs in s, ld in F, each with one spare entry).
*
* Copies m (Q moves, `load` on Q), 0 (D = 0) and 1 (D = 1), each on its own supply, one
* CLK source: a fast CLK pulse at t0 (10 ps slew) loads each copy's D (m: 0); m's D rises
* (fast); CLK rises at the point's slew (m: Q rises), falls, m's D falls (fast), CLK
* rises (m: Q falls).  Each D edge and each CLK rise comes `gap` after the edge before it
* has ended (the cell's nodes settle through subthreshold currents that decay as 1/t;
* see dpower.sp); CLK falls at the end of its rise's window, w = the ramp plus 1 ns plus
* 70 ps per fF of load (7 of Q's time constants on 0.1 pF: 5 ns more moves the energy
* 0.01%).  Measures: VDD times each copy's supply charge over w from the start of each
* CLK rise (J; leakage and the load's C V^2 / 2 are the caller's to take off) and w.  Q of
* m must sit at its new level (within 10% of VDD) at the end of each window and 0's and
* 1's at theirs, else the deck says so (qp_bad_<point>).  The time step is held to 2 ps
* plus rc/100 (energy.sp's 1 ps moves no figure by more than 0.3 fJ, at 1.5 ns slews).
.include corner.inc
.param cslew=10p load=1f gap=2n
.param rc={cslew/0.6} fr={10p/0.6} t0=0.1n w={rc+1n+7e4*load}
.param td1={t0+0.5n+fr+gap} tc2={td1+fr+gap} tf2={tc2+w}
.param td2={tf2+rc+gap} tc3={td2+fr+gap}
.csparam vdd={vdd}
.csparam w={w}
.csparam tc2={tc2}
.csparam tc3={tc3}
.csparam te2={tc2+w}
.csparam te3={tc3+w}
.csparam tz2={tc2+w-10p}
.csparam tz3={tc3+w-10p}
.csparam tstop={tc3+w+10p}
.csparam tmx={2p+rc/100}

Vc clk 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {tc2} 0 {tc2+rc} {vdd} {tf2} {vdd} {tf2+rc} 0 {tc3} 0 {tc3+rc} {vdd})
Vd d 0 PWL(0 0 {td1} 0 {td1+fr} {vdd} {td2} {vdd} {td2+fr} 0)
Vh h 0 {vdd}
Vpm pm 0 {vdd}
Xm clk d qm 0 0 pm pm dff
Cm qm 0 {load}
Vp0 p0 0 {vdd}
X0 clk 0 q0 0 0 p0 p0 dff
Vp1 p1 0 {vdd}
X1 clk h q1 0 0 p1 p1 dff

.option reltol=1e-4 klu
.control
.include qpower.pts
let k = 0
while k < np
  let x = cs[k]
  alterparam cslew = $&x
  let x = ld[k]
  alterparam load = $&x
  reset
  tran 1p $&tstop 0 $&tmx
  meas tran qm2 integ i(vpm) from=$&tc2 to=$&te2
  meas tran qm3 integ i(vpm) from=$&tc3 to=$&te3
  meas tran q02 integ i(vp0) from=$&tc2 to=$&te2
  meas tran q03 integ i(vp0) from=$&tc3 to=$&te3
  meas tran q12 integ i(vp1) from=$&tc2 to=$&te2
  meas tran q13 integ i(vp1) from=$&tc3 to=$&te3
  meas tran zm2 find v(qm) at=$&tz2
  meas tran zm3 find v(qm) at=$&tz3
  meas tran z0 find v(q0) at=$&tz3
  meas tran z1 find v(q1) at=$&tz3
  if (zm2 lt 0.9 * vdd) or (zm3 gt 0.1 * vdd) or (z0 gt 0.1 * vdd) or (z1 lt 0.9 * vdd)
    echo "qp_bad_$&k = 1"
  end
  let e = -vdd * qm2
  echo "q_rise_clk_$&k = $&e"
  let e = -vdd * qm3
  echo "q_fall_clk_$&k = $&e"
  let e = -vdd * q02
  echo "held_rise_d0_$&k = $&e"
  let e = -vdd * q12
  echo "held_rise_d1_$&k = $&e"
  let e = -vdd * q03
  echo "held_rise2_d0_$&k = $&e"
  let e = -vdd * q13
  echo "held_rise2_d1_$&k = $&e"
  echo "q_w_$&k = $&w"
  destroy all
  let k = k + 1
end
.endc
.end
