* egret plain bench, a D flip-flop: CLK -> Q on CLK's rising edge, Q rising and
* falling, at each (CLK slew, load on Q) point of clkq.pts; written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR); clkq.pts gives the points (np of them;
* vectors cs in s, ld in F, each with one spare entry: ngspice reads a one-entry vector as
* a scalar).
*
* Time line: a fast CLK pulse at t0 loads D = 0 into Q; D rises (fast; 10 ps slews); CLK
* rises at tc2 with the point's slew (Q rises) and falls at tf2 (same slew); D falls
* (fast); CLK rises at tc3 (Q falls).  Delays CLK 50% -> Q 50%; transitions Q 20% -> 80%
* (rising) and 80% -> 20% (falling).  ws, the settling time, leaves Q's slowest
* transition done before the next CLK edge (the first one's too: Q may start at either
* rail, and a Q still falling from it would rise early): 0.7 ns plus 100 ps per fF of
* load, 7 time constants of Q's slowest edge (ss's rise, 20-80% in 1.84 ns on 0.1 pF: a
* time constant of 1.84 ns / ln 4 = 13.3 ps per fF), which leave Q within 0.1% of its
* rail (e^-7; 30 ps per fF left it 3.3% short at ss on 0.1 pF, and cell_fall 2.7% early).
* Every crossing is counted from the start (w2, w3) of its CLK ramp.  The time step is
* held to 1 ps plus what a slower Q (100 s/F of load) and CLK ramp (rc/5000) allow: the
* transient's own error control lets a 15 ps Q edge's 20-80% time come out 10% long at
* 10 ps.
.include corner.inc
.param cslew=10p load=1f
* D's edges lead CLK's by 1.5 ns: more than the ACFF's setup (0.6-0.8 ns at ss)
.param lead=1.5n
.param rc={cslew/0.6} fr={10p/0.6} ws={0.7n+1e5*load} t0=0.1n td1={t0+0.5n+ws}
.param tc2={td1+fr+lead+rc/2} tf2={tc2+rc+ws} td2={tf2+rc/2+0.3n}
.param tc3={td2+fr+lead+rc/2} tend={tc3+rc/2+ws}
.csparam vdd={vdd}
.csparam w2={tc2-rc/2}
.csparam w3={tc3-rc/2}
.csparam tend={tend}
.csparam tmx={1p+100*load+rc/5000}

Vp vp 0 {vdd}
Vc clk 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {tc2-rc/2} 0 {tc2+rc/2} {vdd} {tf2-rc/2} {vdd} {tf2+rc/2} 0 {tc3-rc/2} 0 {tc3+rc/2} {vdd})
Vd d 0 PWL(0 0 {td1} 0 {td1+fr} {vdd} {td2} {vdd} {td2+fr} 0)
X1 clk d q 0 0 vp vp dff
C1 q 0 {load}

.option reltol=1e-4
.control
.include clkq.pts
let k = 0
while k < np
  let x = cs[k]
  alterparam cslew = $&x
  let x = ld[k]
  alterparam load = $&x
  reset
  let lo = 0.2 * vdd
  let mi = 0.5 * vdd
  let up = 0.8 * vdd
  tran 1p $&tend 0 $&tmx
  meas tran cell_rise_$&k trig v(clk) val=$&mi td=$&w2 rise=1 targ v(q) val=$&mi td=$&w2 rise=1
  meas tran cell_fall_$&k trig v(clk) val=$&mi td=$&w3 rise=1 targ v(q) val=$&mi td=$&w3 fall=1
  meas tran rise_transition_$&k trig v(q) val=$&lo td=$&w2 rise=1 targ v(q) val=$&up td=$&w2 rise=1
  meas tran fall_transition_$&k trig v(q) val=$&up td=$&w3 fall=1 targ v(q) val=$&lo td=$&w3 fall=1
  destroy all
  let k = k + 1
end
.endc
.end
