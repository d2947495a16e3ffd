* CLAMON clock generator
.subckt clamon ref_in en pfd_en sel0 sel1 t0 t1 t2 t3 n0 n1 n2 n3 n4
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ld0 ld1 ld2 ld3 zero
+ clk_out div_clk ref_clk
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 vdd vss

* reference and bias
Xrefbuf ref_in ref ref_clk vdd vss refbuf
Xbias en ib_cp ib_pre vdd vss bias

* detector, pump and filter
Xpfd ref div_clk up upb dn dnb pfd_en vdd vss pfd
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd vss cp
Xfilter vctrl vss filter
Xpresets ib_pre sel0 sel1 vctrl vc vdd vss presets

* oscillator, divider and output
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vdd vss ring
Xdivider clk n0 n1 n2 n3 n4 div_clk vdd vss divider
Xoutbuf clk clk_out vdd vss outbuf

* monitor
Xmonitor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref zero ld0 ld1 ld2 ld3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 vdd vss monitor
.ends clamon
