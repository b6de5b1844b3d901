* egret plain bench: every Liberty entry type of egret_sc__mux2_1 (X = A0&!S | A1&S) at
* one corner and one (slew, load) point, written apart from egret/char.  One transient
* runs every deck; each deck has its own cell copy, supply, input sources and load, so
* none disturbs another.
*
* corner.inc, written by tests/plainbench.py into the run folder beside copies of these
* decks, gives: .lib (model section), .temp, .param vdd slew load (V, s, F) and the
* .include of the R+C extracted cell, whose ports are A0 A1 S VGND VNB VPB VPWR X.
.include corner.inc

* Shared time line.  The toggling input is low, rises at t1 and falls at t2; each edge
* has a window tw long enough for every node to settle, so charges over it are complete.
* A linear ramp rail to rail takes slew/0.6: slew is its 20%-80% time, as in Liberty.
.param r={slew/0.6} t1=0.2n tw=2n t2={t1+tw} t3={t2+tw} tend={t3+0.1n}

* One deck per arc: A0 and A1 (the other data input high), S with each of its two
* sensitizing states (the Liberty's `when`).
.include a0.sp
.include a1.sp
.include s_a1.sp
.include s_a0.sp
.include leakage.sp
.include function.sp

.option reltol=1e-4
.tran 1p {tend}
.end
