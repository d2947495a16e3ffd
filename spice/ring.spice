* Four-stage ring oscillator with band capacitors
.subckt ring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vdd vss

* control
Xvtoi vc vbp vbn vdd vss ring_vtoi

* stages, twisted at the loop end
* The tap of ph4 is inverted, so clk has the polarity of ph0, and the other taps are dummies.
Xs0 ph3 ph7 ph0 ph4 tap0 clk vbp vbn vdd vss ring_stage
Xs1 ph4 ph0 ph1 ph5 tap1 tap5 vbp vbn vdd vss ring_stage
Xs2 ph5 ph1 ph2 ph6 tap2 tap6 vbp vbn vdd vss ring_stage
Xs3 ph6 ph2 ph3 ph7 tap3 tap7 vbp vbn vdd vss ring_stage

* band capacitors on every phase
Xb0 ph0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb1 ph1 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb2 ph2 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb3 ph3 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb4 ph4 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb5 ph5 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb6 ph6 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
Xb7 ph7 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss band_cap
.ends ring
