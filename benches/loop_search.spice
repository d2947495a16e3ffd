* Whole-loop bench: ring, phase buffers, divider and output buffer with their loads

* supply and control voltage
Vdd vdd 0 {vdd}
Vvc vc_src 0 @VC@
Rvc vc_src vc 1k
Cvc vc 0 1p

* band enables and divider ratio from the logic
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
Vld0 ld0_src 0 @LD0@
Rld0 ld0_src ld0 1k
Vld1 ld1_src 0 @LD1@
Rld1 ld1_src ld1 1k
Vld2 ld2_src 0 @LD2@
Rld2 ld2_src ld2 1k
Vld3 ld3_src 0 @LD3@
Rld3 ld3_src ld3 1k

* ring with its phase buffers, divider and output buffer into the spine
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vdd 0 ring
Xpb0 ph0 pb0 vdd 0 phbuf
Xpb1 ph1 pb1 vdd 0 phbuf
Xpb2 ph2 pb2 vdd 0 phbuf
Xpb3 ph3 pb3 vdd 0 phbuf
Xpb4 ph4 pb4 vdd 0 phbuf
Xpb5 ph5 pb5 vdd 0 phbuf
Xpb6 ph6 pb6 vdd 0 phbuf
Xpb7 ph7 pb7 vdd 0 phbuf
Xdivider clk n0 n1 n2 n3 n4 div_clk vdd 0 divider

* the monitor's first stages as the phase loads, with the reference held low
* Without them the ring runs about 0.4% faster than in the IP.
Xin0 pb0 pb1 p0 p1 p2 p3 ld0 ld1 ld2 ld3 vdd 0 interp
Xin1 pb1 pb2 p4 p5 p6 p7 ld0 ld1 ld2 ld3 vdd 0 interp
Xin2 pb2 pb3 p8 p9 p10 p11 ld0 ld1 ld2 ld3 vdd 0 interp
Xin3 pb3 pb4 p12 p13 p14 p15 ld0 ld1 ld2 ld3 vdd 0 interp
Xin4 pb4 pb5 p16 p17 p18 p19 ld0 ld1 ld2 ld3 vdd 0 interp
Xin5 pb5 pb6 p20 p21 p22 p23 ld0 ld1 ld2 ld3 vdd 0 interp
Xin6 pb6 pb7 p24 p25 p26 p27 ld0 ld1 ld2 ld3 vdd 0 interp
Xin7 pb7 pb0 p28 p29 p30 p31 ld0 ld1 ld2 ld3 vdd 0 interp
Xrefpath ref ph0 ph4 zero ld0 ld1 ld2 ld3 aclk vdd 0 refpath
Rref ref 0 1k
Rzero zero 0 1k
Xoutbuf clk clk_out vdd 0 outbuf
Cspine clk_out 0 20f

* start the ring from opposite phases
* The ring has no operating point, so the run skips it (uic).
.ic v(vc)=@VC@ v(ph0)=0 v(ph4)=@VDD@ v(vdd)=@VDD@
@START@

.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@ uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt @PROBES@
.endc
