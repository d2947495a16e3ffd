* Ring frequency at one band and control voltage

* supplies and control
.options method=trap
Vdd vdd 0 @VDD@
Vss vss 0 0
Vvc vc 0 @VC@

* band capacitor enables, set for every element above the band
Vc1 c1 0 @C1@
Vc2 c2 0 @C2@
Vc3 c3 0 @C3@
Vc4 c4 0 @C4@
Vc5 c5 0 @C5@
Vc6 c6 0 @C6@
Vc7 c7 0 @C7@
Vc8 c8 0 @C8@
Vc9 c9 0 @C9@
Vc10 c10 0 @C10@
Vc11 c11 0 @C11@
Vc12 c12 0 @C12@
Vc13 c13 0 @C13@
Vc14 c14 0 @C14@
Vc15 c15 0 @C15@
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vdd vss ring

* monitor buffer on every phase
Xphbuf0 ph0 pb0 vdd vss phbuf
Xphbuf1 ph1 pb1 vdd vss phbuf
Xphbuf2 ph2 pb2 vdd vss phbuf
Xphbuf3 ph3 pb3 vdd vss phbuf
Xphbuf4 ph4 pb4 vdd vss phbuf
Xphbuf5 ph5 pb5 vdd vss phbuf
Xphbuf6 ph6 pb6 vdd vss phbuf
Xphbuf7 ph7 pb7 vdd vss phbuf

* output buffer into the spine
Xoutbuf clk clk_out vdd vss outbuf
Cspine clk_out vss 20f

* divider input stage as the clk load
* Only div_logic sees clk, so it is an exact replica of the divider's load at a tenth of the divider's cost.
* The divider itself is run on its own for its delay.
Vn4 n4 0 @N4@
Xload clk n4 vss vdd load_clk1 load_mod3 load_mod3b load_div vdd vss div_logic

* start from opposite phases and skip the operating point
* The ring has no stable operating point, so the run starts from initial conditions with ph0 low and
* ph4 high.
.ic v(ph0)=0 v(ph4)=@VDD@

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata ring.dat v(clk)
.endc
