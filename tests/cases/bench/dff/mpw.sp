* egret plain bench, a D flip-flop: the narrowest CLK pulse, high and low, that still
* moves Q on time, at each CLK slew of mpw.pts; written apart from egret/char.
*
* corner.inc (tests/plainseq.py) gives the models, .temp, .param vdd and the cell as
* subckt `dff` (ports CLK D Q VGND VNB VPB VPWR), the load on Q (cload, F) and the
* criterion (pushout); mpw.pts gives the CLK slews (np of them; vector cs in s, with one
* spare entry: ngspice reads a one-entry vector as a scalar).
*
* Criterion (spec.yaml liberty.constraint_pushout), as for setup and hold: a pulse passes
* when CLK -> Q (CLK 50% -> the last crossing of Q's 50% in the expected direction) is at
* most (1 + pushout) x its value with a wide pulse and Q ends within 10% of VDD of the new
* value.  Widths are 50% to 50%.  The narrowest pulse tried is rc, the rail-to-rail ramp
* time: a narrower one does not reach the rail, so it is no pulse of that slew (1.001 rc
* keeps the PWL corners in order).  The widest, top = rc + 2 ns, is the reference (the ACFF's
* master is written in 0.6-0.8 ns at ss: a 1 ns low pulse moved its CLK -> Q).  The
* figure is the narrowest passing width found by bisection, by count (`steps` halvings);
* it is rc when rc passes, and the search stops there.  The first run must pass, and
* every run must reach its end (ngspice may stop one early with 'timestep too small': it
* is repeated once with the width 0.1 ps wider), else the deck says so (mpw_bad_<point>).
*
* One cell copy; four searches in turn: high and low pulse (hi), Q rising and falling (D's
* new level nv).  A fast CLK edge at t0 loads the old level 1 - nv (high pulse: and a fast
* fall 0.5 ns later), then D moves to nv (fast; 10 ps slews), 1.5 ns before the edge
* that loads it (more than the ACFF's setup).  High pulse: CLK rises at
* tc2 and falls w later.  Low pulse: CLK, high since t0, falls w before tc2 and rises at
* tc2.  Q is timed from tc2; the run ends 1 ns after the widest pulse has ended.
.include corner.inc
.param cslew=10p hi=1 nv=1 w=1n
.param rc={cslew/0.6} fr={10p/0.6} top={rc+2n} t0=0.1n td1={t0+0.7n}
.param tc2={td1+fr+1.5n+rc/2+(1-hi)*top} tend={tc2+rc/2+1n+hi*top}
.param ta={hi*(t0+0.5n+fr/2)+(1-hi)*(tc2-w)} ra={hi*fr+(1-hi)*rc}
.param tb={hi*(tc2+w)+(1-hi)*(tend+1n)}
.csparam vdd={vdd}
.csparam rc={rc}
.csparam top0={top}
.csparam tend={tend}
.csparam tstop={tend+10p}

Vp vp 0 {vdd}
Vc clk 0 PWL(0 0 {t0} 0 {t0+fr} {vdd} {ta-ra/2} {vdd} {ta+ra/2} 0
+ {tc2-rc/2} 0 {tc2+rc/2} {vdd} {tb-rc/2} {vdd} {tb+rc/2} 0)
Vd d 0 PWL(0 {(1-nv)*vdd} {td1} {(1-nv)*vdd} {td1+fr} {nv*vdd})
X1 clk d q 0 0 vp vp dff
C1 q 0 {cload}

.option reltol=1e-4
.control
.include mpw.pts
let steps = 10
* the criterion is a ratio of two delays taken alike: 20 ps steps move a figure < 2 ps
let tmx = 20e-12
let half = vdd / 2
set names = ( mpw_high_rise mpw_high_fall mpw_low_rise mpw_low_fall )
compose hs values 1 1 0 0
compose nvs values 1 0 1 0
* vectors that outlive a run live in the constant plot: made before the first
let top = 0
let bot = 0
let mid = 0
let ref = 0
let tries = 0
let done = 0
let wm = 0
let k = 0
while k < np
  let y = cs[k]
  alterparam cslew = $&y
  let j = 0
  while j < 4
    let y = hs[j]
    alterparam hi = $&y
    let y = nvs[j]
    alterparam nv = $&y
    let want = nvs[j]
    if want
      set dir = rise
    else
      set dir = fall
    end
    reset
    let top = top0
    let bot = 1.001 * rc
    let n = -2
    while n < steps
      if n eq -2
        let mid = top
      else
        if n eq -1
          let mid = bot
        else
          let mid = (bot + top) / 2
        end
      end
      let tries = 0
      let done = 0
      while (tries lt 2) and (not done)
        let wm = mid + tries * 1e-13
        alterparam w = $&wm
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
      if n eq -2
        let ref = dl
        if not ok
          echo "mpw_bad_$&k = 1"
        end
      else
        let ok = ok and (dl le (1 + pushout) * ref)
        if ok
          let top = mid
        else
          let bot = mid
        end
      end
      if not done
        echo "mpw_bad_$&k = 2"
      else
        destroy all
      end
      let n = n + 1
      if top le bot
        break
      end
    end
    if top le 1.001 * rc
      let top = rc
    end
    let j1 = j + 1
    set jn = "$&j1"
    echo "$names[$jn]_$&k = $&top"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
