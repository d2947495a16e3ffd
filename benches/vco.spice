* Ring oscillator band sweep
* clamon/bench_vco.py adds the corner's models, the cells and spice/ring.spice above this deck and writes
* the runs into the control section. Each run holds vc at one control voltage and walks the bands from 15
* down to 0 in one transient.

.options method=trap klu reltol=2e-3

* supplies and control
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vset vset 0 {vstart}
Rset vset vc 1k
Cset vc 0 1p

* band elements, switched on one at a time from the fastest band down
* Element k is on in every band below k, so it turns on where band k ends.
vband1 c1 0 PWL(0 0 {end1} 0 {end1 + edge} {vdd})
vband2 c2 0 PWL(0 0 {end2} 0 {end2 + edge} {vdd})
vband3 c3 0 PWL(0 0 {end3} 0 {end3 + edge} {vdd})
vband4 c4 0 PWL(0 0 {end4} 0 {end4 + edge} {vdd})
vband5 c5 0 PWL(0 0 {end5} 0 {end5 + edge} {vdd})
vband6 c6 0 PWL(0 0 {end6} 0 {end6 + edge} {vdd})
vband7 c7 0 PWL(0 0 {end7} 0 {end7 + edge} {vdd})
vband8 c8 0 PWL(0 0 {end8} 0 {end8 + edge} {vdd})
vband9 c9 0 PWL(0 0 {end9} 0 {end9 + edge} {vdd})
vband10 c10 0 PWL(0 0 {end10} 0 {end10 + edge} {vdd})
vband11 c11 0 PWL(0 0 {end11} 0 {end11 + edge} {vdd})
vband12 c12 0 PWL(0 0 {end12} 0 {end12 + edge} {vdd})
vband13 c13 0 PWL(0 0 {end13} 0 {end13 + edge} {vdd})
vband14 c14 0 PWL(0 0 {end14} 0 {end14 + edge} {vdd})
vband15 c15 0 PWL(0 0 {end15} 0 {end15 + edge} {vdd})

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

* start from a running state
* The balanced operating point fails to converge at ff, so every run starts with uic from ph0 to ph3 low,
* ph4 to ph7 high, vc at its set value and the bias nodes at their V-to-I operating point.
.param vstart={vdd/2} pstart={vdd/2} nstart={vdd/2} edge=10p
.param end1=1 end2=1 end3=1 end4=1 end5=1 end6=1 end7=1 end8=1
.param end9=1 end10=1 end11=1 end12=1 end13=1 end14=1 end15=1
.ic v(vc)={vstart} v(xring.vbp)={pstart} v(xring.vbn)={nstart}
.ic v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)={vdd} v(ph5)={vdd} v(ph6)={vdd} v(ph7)={vdd}
.ic v(xring.xs0.hp)={vdd-0.05} v(xring.xs0.hn)={vdd-0.05} v(xring.xs0.fp)=0.05 v(xring.xs0.fn)=0.05
.ic v(xring.xs1.hp)={vdd-0.05} v(xring.xs1.hn)={vdd-0.05} v(xring.xs1.fp)=0.05 v(xring.xs1.fn)=0.05
.ic v(xring.xs2.hp)={vdd-0.05} v(xring.xs2.hn)={vdd-0.05} v(xring.xs2.fp)=0.05 v(xring.xs2.fn)=0.05
.ic v(xring.xs3.hp)={vdd-0.05} v(xring.xs3.hn)={vdd-0.05} v(xring.xs3.fp)=0.05 v(xring.xs3.fn)=0.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
