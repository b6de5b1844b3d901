* egret plain bench, a D flip-flop: supply energy per clock cycle, the cell clocked at
* a period with D held (0 and 1) and with D toggling every cycle (D moving in the middle
* of CLK's low phase, and in the middle of its high phase), at each (slew, load on Q,
* period) point of cycle.pts; written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR); cycle.pts gives the points (np of them;
* vectors cs (CLK's and D's slew), ld (F) and pd (the period), s, each with one spare
* entry).
*
* Copies 0 (D = 0), 1 (D = 1), l (D toggling in CLK's low phase) and h (in its high
* phase), each on its own supply with `load` on Q, one CLK source: a fast CLK pulse at t0
* (10 ps slews) loads each copy's first D; then CLK runs a 50% duty square wave of period
* tp from tb (50% to 50%), ramps of the point's slew (a PULSE source in series with the
* pulse's PWL).  The toggling copies' D moves once a cycle, a quarter period after CLK
* starts to fall (l) or to rise (h), up in even cycles and down in odd ones, so Q moves
* on every CLK rise from cycle 1 on.  Cycles 0 and 1 settle the pattern; the window is
* the `ncyc` (even) cycles after them, from the start of a CLK rise, so that what one
* edge's tail leaves to the next cycle the window's start takes in from the last.
* Measures: VDD times each copy's supply charge over the window / ncyc (J per cycle;
* leakage and the load's C V^2 / 2 a cycle are the caller's to take off) and the period.
* Q of l and h must sit at 0 just before the window's last CLK rise and at 1 at its end,
* 0's at 0 and 1's at 1 (within 10% of VDD), else the deck says so (cy_bad_<point>).
* The time step is held to 5 ps plus rc/100: a whole cycle's energy moves < 0.01% from
* 1 ps, and two cycles < 0.05% from four.
.include corner.inc
.param cslew=50p load=5f tp=5n ncyc=2
.param rc={cslew/0.6} fr={10p/0.6} t0=0.1n tb={t0+1.5n}
.param tw0={tb+2*tp} tw1={tb+(2+ncyc)*tp}
.csparam vdd={vdd}
.csparam ncyc={ncyc}
.csparam tp={tp}
.csparam tw0={tw0}
.csparam tw1={tw1}
.csparam tz0={tw1-tp-10p}
.csparam tz1={tw1-10p}
.csparam tstop={tw1+10p}
.csparam tmx={5p+rc/100}

Vi ci 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0)
Vc clk ci PULSE(0 {vdd} {tb} {rc} {rc} {tp/2-rc} {tp})
Vdl dl 0 PULSE(0 {vdd} {tb+0.75*tp} {rc} {rc} {tp-rc} {2*tp})
Vdh dh 0 PULSE(0 {vdd} {tb+0.25*tp} {rc} {rc} {tp-rc} {2*tp})
Vh h 0 {vdd}
Vp0 p0 0 {vdd}
X0 clk 0 q0 0 0 p0 p0 dff
C0 q0 0 {load}
Vp1 p1 0 {vdd}
X1 clk h q1 0 0 p1 p1 dff
C1 q1 0 {load}
Vpl pl 0 {vdd}
Xl clk dl ql 0 0 pl pl dff
Cl ql 0 {load}
Vph ph 0 {vdd}
Xh clk dh qh 0 0 ph ph dff
Ch qh 0 {load}

.option reltol=1e-4 klu
.control
.include cycle.pts
let k = 0
while k < np
  let x = cs[k]
  alterparam cslew = $&x
  let x = ld[k]
  alterparam load = $&x
  let x = pd[k]
  alterparam tp = $&x
  reset
  tran 1p $&tstop 0 $&tmx
  meas tran e0 integ i(vp0) from=$&tw0 to=$&tw1
  meas tran e1 integ i(vp1) from=$&tw0 to=$&tw1
  meas tran el integ i(vpl) from=$&tw0 to=$&tw1
  meas tran eh integ i(vph) from=$&tw0 to=$&tw1
  meas tran z0 find v(q0) at=$&tz1
  meas tran z1 find v(q1) at=$&tz1
  meas tran zl0 find v(ql) at=$&tz0
  meas tran zl1 find v(ql) at=$&tz1
  meas tran zh0 find v(qh) at=$&tz0
  meas tran zh1 find v(qh) at=$&tz1
  if (z0 gt 0.1 * vdd) or (z1 lt 0.9 * vdd) or (zl0 gt 0.1 * vdd) or (zl1 lt 0.9 * vdd)
    echo "cy_bad_$&k = 1"
  end
  if (zh0 gt 0.1 * vdd) or (zh1 lt 0.9 * vdd)
    echo "cy_bad_$&k = 2"
  end
  let e = -vdd * e0 / ncyc
  echo "cycle_held_d0_$&k = $&e"
  let e = -vdd * e1 / ncyc
  echo "cycle_held_d1_$&k = $&e"
  let e = -vdd * el / ncyc
  echo "cycle_toggle_low_$&k = $&e"
  let e = -vdd * eh / ncyc
  echo "cycle_toggle_high_$&k = $&e"
  echo "cycle_period_$&k = $&tp"
  destroy all
  let k = k + 1
end
.endc
.end
