* Whole-loop bench: the whole IP at N = 20

* supply, reference and the detector and zero-mux controls
Vdd vdd 0 {vdd}
Vref ref_src 0 @REFERENCE@
Rref ref_src ref_in 1k
Vpfd_en pfd_en_src 0 @PFD_EN@
Rpfd_en pfd_en_src pfd_en 1k
Vzero zero_src 0 @ZERO@
Rzero zero_src zero 1k

* static levels from the logic
Ven en_src 0 @EN@
Ren en_src en 1k
Vsel0 sel0_src 0 @SEL0@
Rsel0 sel0_src sel0 1k
Vsel1 sel1_src 0 @SEL1@
Rsel1 sel1_src sel1 1k
Vt0 t0_src 0 @T0@
Rt0 t0_src t0 1k
Vt1 t1_src 0 @T1@
Rt1 t1_src t1 1k
Vt2 t2_src 0 @T2@
Rt2 t2_src t2 1k
Vt3 t3_src 0 @T3@
Rt3 t3_src t3 1k
Vn0 n0_src 0 @N0@
Rn0 n0_src n0 1k
Vn1 n1_src 0 @N1@
Rn1 n1_src n1 1k
Vn2 n2_src 0 @N2@
Rn2 n2_src n2 1k
Vn3 n3_src 0 @N3@
Rn3 n3_src n3 1k
Vn4 n4_src 0 @N4@
Rn4 n4_src n4 1k
Vc1 c1_src 0 @C1@
Rc1 c1_src c1 1k
Vc2 c2_src 0 @C2@
Rc2 c2_src c2 1k
Vc3 c3_src 0 @C3@
Rc3 c3_src c3 1k
Vc4 c4_src 0 @C4@
Rc4 c4_src c4 1k
Vc5 c5_src 0 @C5@
Rc5 c5_src c5 1k
Vc6 c6_src 0 @C6@
Rc6 c6_src c6 1k
Vc7 c7_src 0 @C7@
Rc7 c7_src c7 1k
Vc8 c8_src 0 @C8@
Rc8 c8_src c8 1k
Vc9 c9_src 0 @C9@
Rc9 c9_src c9 1k
Vc10 c10_src 0 @C10@
Rc10 c10_src c10 1k
Vc11 c11_src 0 @C11@
Rc11 c11_src c11 1k
Vc12 c12_src 0 @C12@
Rc12 c12_src c12 1k
Vc13 c13_src 0 @C13@
Rc13 c13_src c13 1k
Vc14 c14_src 0 @C14@
Rc14 c14_src c14 1k
Vc15 c15_src 0 @C15@
Rc15 c15_src c15 1k
Vld0 ld0_src 0 @LD0@
Rld0 ld0_src ld0 1k
Vld1 ld1_src 0 @LD1@
Rld1 ld1_src ld1 1k
Vld2 ld2_src 0 @LD2@
Rld2 ld2_src ld2 1k
Vld3 ld3_src 0 @LD3@
Rld3 ld3_src ld3 1k

* the IP with its spine load
Xip ref_in en pfd_en sel0 sel1 t0 t1 t2 t3 n0 n1 n2 n3 n4
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ld0 ld1 ld2 ld3 zero
+ clk_out div_clk ref_clk m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 vdd 0 clamon
Cspine clk_out 0 20f
Cspine_wire clk_out 0 {cwire}
Cref_clk ref_clk 0 2f

* start the filter at the control voltage and the ring from opposite phases
* The ring and the TSPC divider have no operating point, so the run skips it (uic). The divider
* starts in a known state, and bias, presets and pump start settled.
.ic v(xip.vctrl)=@VC@ v(xip.xfilter.vz)=@VC@ v(xip.vc)=@VC@
.ic v(xip.ph0)=0 v(xip.ph4)=@VDD@

* give the supply its initial value too
* Under uic a node without a condition counts as 0 V, the supply included. The pump amplifier's
* compensation capacitor to vdd would then start with the wrong voltage across it and kick its far
* node above the rail just as the detector starts to act.
.ic v(vdd)=@VDD@
@START@
@SETTLED@

.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@ uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt @PROBES@
.endc
