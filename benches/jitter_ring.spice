* Ring at one band and control voltage, with charge kicks

* clamon/bench_jitter.py adds the corner's models, the cells and spice/ring.spice above this deck. The ring
* carries the loads it has in the IP: the monitor's phase buffers, the output buffer into the spine and the
* divider's input cell. Each kick is a 2 ps triangle of current into one ring node.
.options method=trap reltol=1e-4

* supplies and control
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vset vset 0 @VC@
Rset vset vc 1k
Cset vc 0 1p

* band elements, held
vband1 c1 0 @C1@
vband2 c2 0 @C2@
vband3 c3 0 @C3@
vband4 c4 0 @C4@
vband5 c5 0 @C5@
vband6 c6 0 @C6@
vband7 c7 0 @C7@
vband8 c8 0 @C8@
vband9 c9 0 @C9@
vband10 c10 0 @C10@
vband11 c11 0 @C11@
vband12 c12 0 @C12@
vband13 c13 0 @C13@
vband14 c14 0 @C14@
vband15 c15 0 @C15@

* ring on its own supply
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vring 0 ring

* monitor phase buffers
Xphbuf0 ph0 mon0 vdd 0 phbuf
Xphbuf1 ph1 mon1 vdd 0 phbuf
Xphbuf2 ph2 mon2 vdd 0 phbuf
Xphbuf3 ph3 mon3 vdd 0 phbuf
Xphbuf4 ph4 mon4 vdd 0 phbuf
Xphbuf5 ph5 mon5 vdd 0 phbuf
Xphbuf6 ph6 mon6 vdd 0 phbuf
Xphbuf7 ph7 mon7 vdd 0 phbuf
Cmon0 mon0 0 2f
Cmon1 mon1 0 2f
Cmon2 mon2 0 2f
Cmon3 mon3 0 2f
Cmon4 mon4 0 2f
Cmon5 mon5 0 2f
Cmon6 mon6 0 2f
Cmon7 mon7 0 2f

* output buffer into the spine, and the divider's input cell
Xoutbuf clk clk_out vdd 0 outbuf
Cspine clk_out 0 {20f*cap_scale}
Xdivin clk 0 0 0 clk1 mod3 mod3_b div_clk vdd 0 div_logic
Cdiv clk1 0 1f

* charge kicks on the output, head and foot nodes of stage 0's ph0 half
Ikick_out 0 ph0 PWL(@KICK_OUT@)
Ikick_head 0 xring.xs0.hp PWL(@KICK_HEAD@)
Ikick_foot 0 xring.xs0.fp PWL(@KICK_FOOT@)

* start from a running state, as the ring bench does
.ic v(vc)=@VC@ v(xring.vbp)=@VBP@ v(xring.vbn)=@VBN@
.ic v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)={vdd} v(ph5)={vdd} v(ph6)={vdd} v(ph7)={vdd}
.ic v(xring.xs0.hp)={vdd-0.05} v(xring.xs0.hn)={vdd-0.05} v(xring.xs0.fp)=0.05 v(xring.xs0.fn)=0.05
.ic v(xring.xs1.hp)={vdd-0.05} v(xring.xs1.hn)={vdd-0.05} v(xring.xs1.fp)=0.05 v(xring.xs1.fn)=0.05
.ic v(xring.xs2.hp)={vdd-0.05} v(xring.xs2.hn)={vdd-0.05} v(xring.xs2.fp)=0.05 v(xring.xs2.fn)=0.05
.ic v(xring.xs3.hp)={vdd-0.05} v(xring.xs3.hn)={vdd-0.05} v(xring.xs3.fp)=0.05 v(xring.xs3.fn)=0.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 @STEP@ uic
wrdata @DATA@ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xring.xs0.hp) v(xring.xs0.fp) v(xring.vbp) v(xring.vbn) i(vring)
.endc
