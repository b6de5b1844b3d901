* egret plain bench, a D flip-flop: setup and hold of D against CLK's rising edge, D
* rising and falling, at each (CLK slew, D slew) point of setuphold.pts; written apart from
* egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR), the load on Q (cload, F) and the
* criterion (pushout); setuphold.pts gives the points (np of them; vectors cs and ds in
* s, each with one spare entry: ngspice reads a one-entry vector as a scalar).
*
* Criterion (spec.yaml liberty.constraint_pushout): D's edge passes when CLK -> Q is at
* most (1 + pushout) x its value with D far from the edge and Q ends within 10% of VDD of
* the rail it should hold; failing to capture (no crossing, or Q elsewhere) is a
* violation.  Delays are CLK 50% -> the last crossing of Q's 50% in the expected
* direction, so a Q that moves and comes back is late.  Setup s: D's 50% this long before
* CLK's 50%; hold h: D's 50% this long after it (negative: before).  Each by bisection, by
* count: the pass side is the larger offset; the bracket [-b, b], b = (rc + rd)/2 + 1.5 ns
* (D settled 1.5 ns before CLK starts to rise, or starting 1.5 ns after it has risen; the
* ACFF's setup is 0.6-0.8 ns at ss), is
* halved `steps` times; the figure is the closest passing offset found.  The first run
* (offset b) gives the reference delay and must pass, the halvings must see a failure,
* and every run must reach its end (ngspice may stop one early with 'timestep too small'
* at a D corner: it is repeated once with the offset 0.1 ps on): else the deck says so
* (sh_bad_<point>).
*
* One cell copy; the four searches (setup and hold, D rising and falling) run in turn,
* each setting D's three levels v0 v1 v2 (0/1) and whether its moving edge comes after
* CLK (post).  Time line: a fast CLK pulse at t0 loads v0, D then moves to v1 (fast), CLK
* rises at tc2 with the point's slew, the edge under test, and D moves to v2 at tc2 - s
* (setup: v1 = v0, Q must take v2) or tc2 + h (hold: Q must keep v1).  Fast edges are
* 10 ps slews.  tc2 leaves D's edge to v1 done 0.3 ns before the moving edge can start;
* the run ends 0.3 ns after the latest moving edge or 1 ns after CLK's rise, the later.
.include corner.inc
.param cslew=10p dslew=10p v0=0 v1=0 v2=1 post=0 x=0
.param rc={cslew/0.6} rd={dslew/0.6} fr={10p/0.6} b={(rc+rd)/2+1.5n} t0=0.1n
.param td1={t0+0.7n} tc2={td1+fr+0.3n+b+rd/2} tm={tc2+(2*post-1)*x}
.param tend={tc2+max(b+rd/2+0.3n, rc/2+1n)}
.csparam vdd={vdd}
.csparam b={b}
.csparam tend={tend}
.csparam tstop={tend+10p}

Vp vp 0 {vdd}
Vc clk 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {t0+0.5n} {vdd} {t0+0.5n+fr} 0
+ {tc2-rc/2} 0 {tc2+rc/2} {vdd})
Vd d 0 PWL(0 {v0*vdd} {td1} {v0*vdd} {td1+fr} {v1*vdd} {tm-rd/2} {v1*vdd}
+ {tm+rd/2} {v2*vdd})
X1 clk d q 0 0 vp vp dff
C1 q 0 {cload}

.option reltol=1e-4
.control
.include setuphold.pts
let steps = 12
* the criterion is a ratio of two delays taken alike: 20 ps steps move a figure < 2 ps
let tmx = 20e-12
let half = vdd / 2
set names = ( setup_rise setup_fall hold_rise hold_fall )
compose l0 values 0 1 1 0
compose l1 values 0 1 0 1
compose l2 values 1 0 1 0
compose pst values 0 0 1 1
* vectors that outlive a run live in the constant plot: made before the first
let hi = 0
let lo = 0
let mid = 0
let ref = 0
let fails = 0
let tries = 0
let done = 0
let xm = 0
let k = 0
while k < np
  let y = cs[k]
  alterparam cslew = $&y
  let y = ds[k]
  alterparam dslew = $&y
  let j = 0
  while j < 4
    let y = l0[j]
    alterparam v0 = $&y
    let y = l1[j]
    alterparam v1 = $&y
    let y = l2[j]
    alterparam v2 = $&y
    let y = pst[j]
    alterparam post = $&y
    * the rail Q must end at: v2 after a setup search's edge, v1 after a hold one's
    let want = pst[j] * l1[j] + (1 - pst[j]) * l2[j]
    if want
      set dir = rise
    else
      set dir = fall
    end
    reset
    let hi = b
    let lo = -b
    let fails = 0
    let n = -1
    while n < steps
      if n lt 0
        let mid = hi
      else
        let mid = (lo + hi) / 2
      end
      let tries = 0
      let done = 0
      while (tries lt 2) and (not done)
        let xm = mid + tries * 1e-13
        alterparam x = $&xm
        reset
        tran 1p $&tstop 0 $&tmx
        let done = vecmax(time) ge tend
        if not done
          destroy all
        end
        let tries = tries + 1
      end
      let dl = -1
      meas tran dl trig v(clk) val=$&half rise=2 targ v(q) val=$&half $dir=last
      let qe = -1
      meas tran qe find v(q) at=$&tend
      let ok = done and (abs(qe - want * vdd) lt 0.1 * vdd) and (dl gt 0)
      if n lt 0
        let ref = dl
        if not ok
          echo "sh_bad_$&k = 1"
        end
      else
        let ok = ok and (dl le (1 + pushout) * ref)
        if ok
          let hi = mid
        else
          let lo = mid
          let fails = fails + 1
        end
      end
      if not done
        echo "sh_bad_$&k = 2"
      else
        destroy all
      end
      let n = n + 1
    end
    if fails eq 0
      echo "sh_bad_$&k = 3"
    end
    let j1 = j + 1
    set jn = "$&j1"
    echo "$names[$jn]_$&k = $&hi"
    echo "ref_$names[$jn]_$&k = $&ref"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
