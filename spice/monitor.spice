* Phase monitor

.subckt monitor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref zero ld0 ld1 ld2 ld3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 vdd vss

* phase buffers
Xpb0 ph0 pb0 vdd vss phbuf
Xpb1 ph1 pb1 vdd vss phbuf
Xpb2 ph2 pb2 vdd vss phbuf
Xpb3 ph3 pb3 vdd vss phbuf
Xpb4 ph4 pb4 vdd vss phbuf
Xpb5 ph5 pb5 vdd vss phbuf
Xpb6 ph6 pb6 vdd vss phbuf
Xpb7 ph7 pb7 vdd vss phbuf

* interpolators
* The pair that starts at ph(i) yields phases 4i to 4i+3.
Xin0 pb0 pb1 p0 p1 p2 p3 ld0 ld1 ld2 ld3 vdd vss interp
Xin1 pb1 pb2 p4 p5 p6 p7 ld0 ld1 ld2 ld3 vdd vss interp
Xin2 pb2 pb3 p8 p9 p10 p11 ld0 ld1 ld2 ld3 vdd vss interp
Xin3 pb3 pb4 p12 p13 p14 p15 ld0 ld1 ld2 ld3 vdd vss interp
Xin4 pb4 pb5 p16 p17 p18 p19 ld0 ld1 ld2 ld3 vdd vss interp
Xin5 pb5 pb6 p20 p21 p22 p23 ld0 ld1 ld2 ld3 vdd vss interp
Xin6 pb6 pb7 p24 p25 p26 p27 ld0 ld1 ld2 ld3 vdd vss interp
Xin7 pb7 pb0 p28 p29 p30 p31 ld0 ld1 ld2 ld3 vdd vss interp

* reference path
Xrp ref ph0 ph4 zero ld0 ld1 ld2 ld3 aclk vdd vss refpath

* arbiters
* Arbiter k decides both crossings of phase k with phase k+16, so each code edge carries one offset.
Xar0 p0 p16 aclk m0 m16 vdd vss arbiter
Xar1 p1 p17 aclk m1 m17 vdd vss arbiter
Xar2 p2 p18 aclk m2 m18 vdd vss arbiter
Xar3 p3 p19 aclk m3 m19 vdd vss arbiter
Xar4 p4 p20 aclk m4 m20 vdd vss arbiter
Xar5 p5 p21 aclk m5 m21 vdd vss arbiter
Xar6 p6 p22 aclk m6 m22 vdd vss arbiter
Xar7 p7 p23 aclk m7 m23 vdd vss arbiter
Xar8 p8 p24 aclk m8 m24 vdd vss arbiter
Xar9 p9 p25 aclk m9 m25 vdd vss arbiter
Xar10 p10 p26 aclk m10 m26 vdd vss arbiter
Xar11 p11 p27 aclk m11 m27 vdd vss arbiter
Xar12 p12 p28 aclk m12 m28 vdd vss arbiter
Xar13 p13 p29 aclk m13 m29 vdd vss arbiter
Xar14 p14 p30 aclk m14 m30 vdd vss arbiter
Xar15 p15 p31 aclk m15 m31 vdd vss arbiter

.ends monitor
