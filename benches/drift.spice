* Ring with a frozen band at one temperature and supply

* The corner's header sets its own temperature and supply, so this deck sets the extreme's after it.
* Placeholders are filled by clamon/bench_drift.py before the run.
.temp @TEMP@
.param supply=@SUPPLY@ band=@BAND@ control=@CONTROL@ pstart=@PSTART@ nstart=@NSTART@
.options method=trap klu reltol=2e-3

* supplies and control input
vdd vdd 0 {supply}
vring vring 0 {supply}
vset vset 0 {control}
Rset vset vc 1k
Cset vc 0 1p

* band code as thermometer enables, band 0 with every element on
vband1 c1 0 {band < 1 ? supply : 0}
vband2 c2 0 {band < 2 ? supply : 0}
vband3 c3 0 {band < 3 ? supply : 0}
vband4 c4 0 {band < 4 ? supply : 0}
vband5 c5 0 {band < 5 ? supply : 0}
vband6 c6 0 {band < 6 ? supply : 0}
vband7 c7 0 {band < 7 ? supply : 0}
vband8 c8 0 {band < 8 ? supply : 0}
vband9 c9 0 {band < 9 ? supply : 0}
vband10 c10 0 {band < 10 ? supply : 0}
vband11 c11 0 {band < 11 ? supply : 0}
vband12 c12 0 {band < 12 ? supply : 0}
vband13 c13 0 {band < 13 ? supply : 0}
vband14 c14 0 {band < 14 ? supply : 0}
vband15 c15 0 {band < 15 ? supply : 0}

* ring on its own supply
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vring 0 ring

* loads: monitor phase buffers, output buffer and the divider's input cell
Xphbuf0 ph0 mon0 vdd 0 phbuf
Cmon0 mon0 0 2f
Xphbuf1 ph1 mon1 vdd 0 phbuf
Cmon1 mon1 0 2f
Xphbuf2 ph2 mon2 vdd 0 phbuf
Cmon2 mon2 0 2f
Xphbuf3 ph3 mon3 vdd 0 phbuf
Cmon3 mon3 0 2f
Xphbuf4 ph4 mon4 vdd 0 phbuf
Cmon4 mon4 0 2f
Xphbuf5 ph5 mon5 vdd 0 phbuf
Cmon5 mon5 0 2f
Xphbuf6 ph6 mon6 vdd 0 phbuf
Cmon6 mon6 0 2f
Xphbuf7 ph7 mon7 vdd 0 phbuf
Cmon7 mon7 0 2f
Xoutbuf clk clk_out vdd 0 outbuf
Cspine clk_out 0 {20f*cap_scale}
Xdivin clk 0 0 0 clk1 mod3 mod3_b div_clk vdd 0 div_logic
Cdiv clk1 0 1f

* start from a running state, because the balanced operating point fails to converge at ff
.ic v(vc)={control} v(xring.vbp)={pstart} v(xring.vbn)={nstart}
+ v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)={supply} v(ph5)={supply} v(ph6)={supply} v(ph7)={supply}
+ v(xring.xs0.hp)={supply-0.05} v(xring.xs0.hn)={supply-0.05} v(xring.xs0.fp)=0.05 v(xring.xs0.fn)=0.05
+ v(xring.xs1.hp)={supply-0.05} v(xring.xs1.hn)={supply-0.05} v(xring.xs1.fp)=0.05 v(xring.xs1.fn)=0.05
+ v(xring.xs2.hp)={supply-0.05} v(xring.xs2.hn)={supply-0.05} v(xring.xs2.fp)=0.05 v(xring.xs2.fn)=0.05
+ v(xring.xs3.hp)={supply-0.05} v(xring.xs3.hn)={supply-0.05} v(xring.xs3.fp)=0.05 v(xring.xs3.fn)=0.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 @STEP@ uic
wrdata @DATA@ v(ph0) i(vring) v(vring)
.endc
