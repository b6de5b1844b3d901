* egret plain bench, a D flip-flop: D's internal energy per edge with CLK held low
* (the master follows D) and held high (the master holds), at each D slew of dpower.pts;
* written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR); dpower.pts gives the slews (np points;
* vector ds, s, with one spare entry).
*
* Copies l (CLK low) and h (CLK high), each on its own supply: a fast CLK pulse at t0
* (10 ps slew) loads D = 0 into Q; h's CLK then rises (fast) and stays high, l's stays
* low.  D rises with the point's slew and falls later.  Each edge comes `gap` after the
* last one: the cell's nodes settle through subthreshold currents that decay as 1/t, and
* an edge 0.5 ns before moves a 0.5 fJ edge by 0.04-0.13 fJ, 3 ns before by < 0.01 fJ.
* A window runs from the start of D's ramp for the ramp plus 3 ns (w1) and, to show the
* tail such a window leaves out, for the ramp plus `gap` (w2; 6 ns).  The ACFF's master,
* written through p pass gates, finishes a D fall with CLK low up to 1 ns after the ramp:
* a 1 ns window left 0.34 fJ of it out (ss).  Measures: VDD times the
* supply charge over each window (J; the leakage is the caller's to take off, with its
* state's leakage: a current read at 1 ns would still hold the tail) and the windows'
* lengths.  Q must hold 0 (within 10% of VDD) at the end, else the deck says so
* (dp_bad_<point>).  The supply's spikes are narrower than what the transient's error
* control follows: the time step is held to 2 ps plus rd/100 (1 ps moves no figure by
* more than 0.01 fJ at 10 and 50 ps slews, 0.05 fJ at 1.5 ns).
.include corner.inc
.param dslew=10p gap=6n
.param rd={dslew/0.6} fr={10p/0.6} t0=0.1n
.param tr={t0+1n+fr+gap} tf={tr+rd+gap}
.csparam vdd={vdd}
.csparam w1={rd+3n}
.csparam w2={rd+gap}
.csparam tr={tr}
.csparam tf={tf}
.csparam tr1={tr+rd+3n}
.csparam tf1={tf+rd+3n}
.csparam tr2={tr+rd+gap}
.csparam tf2={tf+rd+gap}
.csparam tstop={tf+rd+gap+10p}
.csparam tmx={2p+rd/100}

Vcl cl 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0)
Vch ch 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {t0+1n} 0 {t0+1n+fr} {vdd})
Vd d 0 PWL(0 0 {tr} 0 {tr+rd} {vdd} {tf} {vdd} {tf+rd} 0)
Vpl sl 0 {vdd}
Xl cl d ql 0 0 sl sl dff
Vph sh 0 {vdd}
Xh ch d qh 0 0 sh sh dff

.option reltol=1e-4 klu
.control
.include dpower.pts
let k = 0
while k < np
  let x = ds[k]
  alterparam dslew = $&x
  reset
  tran 1p $&tstop 0 $&tmx
  meas tran qlr1 integ i(vpl) from=$&tr to=$&tr1
  meas tran qlf1 integ i(vpl) from=$&tf to=$&tf1
  meas tran qhr1 integ i(vph) from=$&tr to=$&tr1
  meas tran qhf1 integ i(vph) from=$&tf to=$&tf1
  meas tran qlr2 integ i(vpl) from=$&tr to=$&tr2
  meas tran qlf2 integ i(vpl) from=$&tf to=$&tf2
  meas tran qhr2 integ i(vph) from=$&tr to=$&tr2
  meas tran qhf2 integ i(vph) from=$&tf to=$&tf2
  meas tran zl find v(ql) at=$&tf2
  meas tran zh find v(qh) at=$&tf2
  if (zl gt 0.1 * vdd) or (zh gt 0.1 * vdd)
    echo "dp_bad_$&k = 1"
  end
  let e = -vdd * qlr1
  echo "d_rise_clk0_w1_$&k = $&e"
  let e = -vdd * qlf1
  echo "d_fall_clk0_w1_$&k = $&e"
  let e = -vdd * qhr1
  echo "d_rise_clk1_w1_$&k = $&e"
  let e = -vdd * qhf1
  echo "d_fall_clk1_w1_$&k = $&e"
  let e = -vdd * qlr2
  echo "d_rise_clk0_w2_$&k = $&e"
  let e = -vdd * qlf2
  echo "d_fall_clk0_w2_$&k = $&e"
  let e = -vdd * qhr2
  echo "d_rise_clk1_w2_$&k = $&e"
  let e = -vdd * qhf2
  echo "d_fall_clk1_w2_$&k = $&e"
  echo "d_w1_$&k = $&w1"
  echo "d_w2_$&k = $&w2"
  destroy all
  let k = k + 1
end
.endc
.end
