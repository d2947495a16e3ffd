* Ring at one band and control voltage, with charge kicks

* clamon/bench_jitter.py adds the corner's models, the cells and spice/ring.spice above this deck. The ring
* carries the loads it has in the IP: the monitor's phase buffers with their interpolators, the reference
* path, the output buffer into the spine and the divider's input cell. Each kick is a 2 ps triangle of
* current into one ring node.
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

* monitor load bits
vld0 lds0 0 @LOAD0@
Rld0 lds0 ld0 1k
vld1 lds1 0 @LOAD1@
Rld1 lds1 ld1 1k
vld2 lds2 0 @LOAD2@
Rld2 lds2 ld2 1k
vld3 lds3 0 @LOAD3@
Rld3 lds3 ld3 1k

* ring on its own supply
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vring 0 ring

* monitor phase buffers and interpolators, as spice/monitor.spice wires them
Xphbuf0 ph0 pb0 vdd 0 phbuf
Xphbuf1 ph1 pb1 vdd 0 phbuf
Xphbuf2 ph2 pb2 vdd 0 phbuf
Xphbuf3 ph3 pb3 vdd 0 phbuf
Xphbuf4 ph4 pb4 vdd 0 phbuf
Xphbuf5 ph5 pb5 vdd 0 phbuf
Xphbuf6 ph6 pb6 vdd 0 phbuf
Xphbuf7 ph7 pb7 vdd 0 phbuf
Xin0 pb0 pb1 p0 p1 p2 p3 ld0 ld1 ld2 ld3 vdd 0 interp
Xin1 pb1 pb2 p4 p5 p6 p7 ld0 ld1 ld2 ld3 vdd 0 interp
Xin2 pb2 pb3 p8 p9 p10 p11 ld0 ld1 ld2 ld3 vdd 0 interp
Xin3 pb3 pb4 p12 p13 p14 p15 ld0 ld1 ld2 ld3 vdd 0 interp
Xin4 pb4 pb5 p16 p17 p18 p19 ld0 ld1 ld2 ld3 vdd 0 interp
Xin5 pb5 pb6 p20 p21 p22 p23 ld0 ld1 ld2 ld3 vdd 0 interp
Xin6 pb6 pb7 p24 p25 p26 p27 ld0 ld1 ld2 ld3 vdd 0 interp
Xin7 pb7 pb0 p28 p29 p30 p31 ld0 ld1 ld2 ld3 vdd 0 interp
* arbiter inputs
* Between samples the arbiter clock is high and every arbiter holds its decision, so each input
* device has its drain and source at ground.
Narb0 0 p0 0 0 nmos_lvt l=20n nfin=4
Narb1 0 p1 0 0 nmos_lvt l=20n nfin=4
Narb2 0 p2 0 0 nmos_lvt l=20n nfin=4
Narb3 0 p3 0 0 nmos_lvt l=20n nfin=4
Narb4 0 p4 0 0 nmos_lvt l=20n nfin=4
Narb5 0 p5 0 0 nmos_lvt l=20n nfin=4
Narb6 0 p6 0 0 nmos_lvt l=20n nfin=4
Narb7 0 p7 0 0 nmos_lvt l=20n nfin=4
Narb8 0 p8 0 0 nmos_lvt l=20n nfin=4
Narb9 0 p9 0 0 nmos_lvt l=20n nfin=4
Narb10 0 p10 0 0 nmos_lvt l=20n nfin=4
Narb11 0 p11 0 0 nmos_lvt l=20n nfin=4
Narb12 0 p12 0 0 nmos_lvt l=20n nfin=4
Narb13 0 p13 0 0 nmos_lvt l=20n nfin=4
Narb14 0 p14 0 0 nmos_lvt l=20n nfin=4
Narb15 0 p15 0 0 nmos_lvt l=20n nfin=4
Narb16 0 p16 0 0 nmos_lvt l=20n nfin=4
Narb17 0 p17 0 0 nmos_lvt l=20n nfin=4
Narb18 0 p18 0 0 nmos_lvt l=20n nfin=4
Narb19 0 p19 0 0 nmos_lvt l=20n nfin=4
Narb20 0 p20 0 0 nmos_lvt l=20n nfin=4
Narb21 0 p21 0 0 nmos_lvt l=20n nfin=4
Narb22 0 p22 0 0 nmos_lvt l=20n nfin=4
Narb23 0 p23 0 0 nmos_lvt l=20n nfin=4
Narb24 0 p24 0 0 nmos_lvt l=20n nfin=4
Narb25 0 p25 0 0 nmos_lvt l=20n nfin=4
Narb26 0 p26 0 0 nmos_lvt l=20n nfin=4
Narb27 0 p27 0 0 nmos_lvt l=20n nfin=4
Narb28 0 p28 0 0 nmos_lvt l=20n nfin=4
Narb29 0 p29 0 0 nmos_lvt l=20n nfin=4
Narb30 0 p30 0 0 nmos_lvt l=20n nfin=4
Narb31 0 p31 0 0 nmos_lvt l=20n nfin=4

* reference path inputs on ph0 and ph4
* Only the reference path's input inverters and the gates they drive load the ring, so the deck carries
* those devices of cells/refpath.sch, with the later gates in the state they hold between samples.
Nrpip rpa ph0 vdd vdd pmos_rvt l=20n nfin=1
Nrpin rpa ph0 0 0 nmos_lvt l=20n nfin=2
Nrpvp 0 rpa rpv vdd pmos_rvt l=20n nfin=2
Nrpvn 0 rpa 0 0 nmos_rvt l=20n nfin=2
Nrpcp rck4b ph4 vdd vdd pmos_rvt l=20n nfin=1
Nrpcn rck4b ph4 0 0 nmos_rvt l=20n nfin=1
Nrpkp rck4 rck4b vdd vdd pmos_rvt l=20n nfin=2
Nrpkn rck4 rck4b 0 0 nmos_rvt l=20n nfin=2
Nrpfp vdd rck4 vdd vdd pmos_rvt l=20n nfin=1 m=4
Nrpfn 0 rck4 0 0 nmos_rvt l=20n nfin=1 m=4
Crpa rpa 0 {cwire}
Crpv rpv 0 {cwire}
Crck4b rck4b 0 {cwire}
Crck4 rck4 0 {cwire}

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
* keep only the vectors the bench reads, which spares the simulator storing every node at each point
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xring.xs0.hp) v(xring.xs0.fp) v(xring.vbp) v(xring.vbn) i(vring)
tran 1p @STOP@ 0 @STEP@ uic
wrdata @DATA@ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xring.xs0.hp) v(xring.xs0.fp) v(xring.vbp) v(xring.vbn) i(vring)
.endc
