* egret plain bench: every Liberty entry type of egret_sc__inv_1 (Y = !A) at one corner
* and one (slew, load) point, written apart from egret/char.  One transient runs every
* deck; each deck has its own cell copy, supply, input source and load, so none disturbs
* another.
*
* corner.inc, written by tests/plainbench.py into the run folder beside copies of these
* decks, gives: .lib (model section), .temp, .param vdd slew load (V, s, F) and the
* .include of the R+C extracted cell, whose ports are A VGND VNB VPB VPWR Y.
.include corner.inc

* Shared time line.  The input A is low, rises at t1 and falls at t2; each edge has a
* window tw long enough for every node to settle, so charges over it are complete.
* A linear ramp rail to rail takes slew/0.6: slew is its 20%-80% time, as in Liberty.
.param r={slew/0.6} t1=0.2n tw=2n t2={t1+tw} t3={t2+tw} tend={t3+0.1n}

.include a.sp
.include leakage.sp
.include function.sp

.option reltol=1e-4
.tran 1p {tend}
.end
