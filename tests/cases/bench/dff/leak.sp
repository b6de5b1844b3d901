* egret plain bench, a D flip-flop: leakage power (W) in each (CLK, D, Q) state of
* leak.pts; written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR); leak.pts gives the states (np of them;
* vectors cl, dl, ql of 0/1, each with one spare entry).
*
* D starts at the state's Q; a fast CLK pulse (10 ps slews) loads it; CLK then rises again
* if the state's CLK is 1 (Q keeps D), and D moves to the state's D; the run then holds
* the state to `hold`.  The cell's nodes settle through subthreshold currents that decay
* as 1/t: at 10 ns the supply current is still ~10x the leakage, at 1 us within 5%, at
* 10 us within 1%.  The ACFF's adaptive-coupling elements hold a node through a device
* in its subthreshold region (a1 at VPWR less an nfet's threshold, while DB is high), and
* the node the master holds with it sinks for milliseconds: its (CLK, D, Q) = (1, 0, 1)
* read 0.19 nW at 100 us, 1.16 at 1 ms, 3.05 at 10 ms and at 1 s.  So the run holds
* 10 ms, with Gear integration (trapezoidal rings on steps this long) and abstol 1 fA
* (the default 1 pA is 1% of a leakage at ff).  The
* figure is VDD times the supply current at the end; Q must sit at the state's Q (within
* 10% of VDD), else the deck says so (lk_bad_<point>).
.include corner.inc
.param c1=0 d1=0 q1=0 hold=10m
.param fr={10p/0.6} t0=0.1n tc={t0+1n} td={t0+2n}
.csparam vdd={vdd}
.csparam hold={hold}
.csparam tstop={hold}
.csparam tmx={hold/100}

Vc clk 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {tc} 0 {tc+fr} {c1*vdd})
Vd d 0 PWL(0 {q1*vdd} {td} {q1*vdd} {td+fr} {d1*vdd})
Vp vp 0 {vdd}
X1 clk d q 0 0 vp vp dff

.option reltol=1e-4 abstol=1e-15 method=gear klu
.control
.include leak.pts
let k = 0
while k < np
  let x = cl[k]
  alterparam c1 = $&x
  let x = dl[k]
  alterparam d1 = $&x
  let x = ql[k]
  alterparam q1 = $&x
  let want = ql[k]
  reset
  tran 10p $&tstop 0 $&tmx
  meas tran ip find i(vp) at=$&hold
  meas tran qe find v(q) at=$&hold
  if abs(qe - want * vdd) gt 0.1 * vdd
    echo "lk_bad_$&k = 1"
  end
  let p = -vdd * ip
  echo "leakage_$&k = $&p"
  destroy all
  let k = k + 1
end
.endc
.end
