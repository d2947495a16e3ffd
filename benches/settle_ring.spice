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

* monitor load bits
Vld0 lds0 0 @LOAD0@
Rld0 lds0 ld0 1k
Vld1 lds1 0 @LOAD1@
Rld1 lds1 ld1 1k
Vld2 lds2 0 @LOAD2@
Rld2 lds2 ld2 1k
Vld3 lds3 0 @LOAD3@
Rld3 lds3 ld3 1k

* ring
Xring vc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk vdd vss ring

* monitor phase buffers and interpolators, as spice/monitor.spice wires them
Xphbuf0 ph0 pb0 vdd vss phbuf
Xphbuf1 ph1 pb1 vdd vss phbuf
Xphbuf2 ph2 pb2 vdd vss phbuf
Xphbuf3 ph3 pb3 vdd vss phbuf
Xphbuf4 ph4 pb4 vdd vss phbuf
Xphbuf5 ph5 pb5 vdd vss phbuf
Xphbuf6 ph6 pb6 vdd vss phbuf
Xphbuf7 ph7 pb7 vdd vss phbuf
Xin0 pb0 pb1 p0 p1 p2 p3 ld0 ld1 ld2 ld3 vdd vss interp
Xin1 pb1 pb2 p4 p5 p6 p7 ld0 ld1 ld2 ld3 vdd vss interp
Xin2 pb2 pb3 p8 p9 p10 p11 ld0 ld1 ld2 ld3 vdd vss interp
Xin3 pb3 pb4 p12 p13 p14 p15 ld0 ld1 ld2 ld3 vdd vss interp
Xin4 pb4 pb5 p16 p17 p18 p19 ld0 ld1 ld2 ld3 vdd vss interp
Xin5 pb5 pb6 p20 p21 p22 p23 ld0 ld1 ld2 ld3 vdd vss interp
Xin6 pb6 pb7 p24 p25 p26 p27 ld0 ld1 ld2 ld3 vdd vss interp
Xin7 pb7 pb0 p28 p29 p30 p31 ld0 ld1 ld2 ld3 vdd vss interp
* arbiter inputs
* Between samples the arbiter clock is high and every arbiter holds its decision, so each input
* device has its drain and source at ground.
Narb0 vss p0 vss vss nmos_lvt l=20n nfin=4
Narb1 vss p1 vss vss nmos_lvt l=20n nfin=4
Narb2 vss p2 vss vss nmos_lvt l=20n nfin=4
Narb3 vss p3 vss vss nmos_lvt l=20n nfin=4
Narb4 vss p4 vss vss nmos_lvt l=20n nfin=4
Narb5 vss p5 vss vss nmos_lvt l=20n nfin=4
Narb6 vss p6 vss vss nmos_lvt l=20n nfin=4
Narb7 vss p7 vss vss nmos_lvt l=20n nfin=4
Narb8 vss p8 vss vss nmos_lvt l=20n nfin=4
Narb9 vss p9 vss vss nmos_lvt l=20n nfin=4
Narb10 vss p10 vss vss nmos_lvt l=20n nfin=4
Narb11 vss p11 vss vss nmos_lvt l=20n nfin=4
Narb12 vss p12 vss vss nmos_lvt l=20n nfin=4
Narb13 vss p13 vss vss nmos_lvt l=20n nfin=4
Narb14 vss p14 vss vss nmos_lvt l=20n nfin=4
Narb15 vss p15 vss vss nmos_lvt l=20n nfin=4
Narb16 vss p16 vss vss nmos_lvt l=20n nfin=4
Narb17 vss p17 vss vss nmos_lvt l=20n nfin=4
Narb18 vss p18 vss vss nmos_lvt l=20n nfin=4
Narb19 vss p19 vss vss nmos_lvt l=20n nfin=4
Narb20 vss p20 vss vss nmos_lvt l=20n nfin=4
Narb21 vss p21 vss vss nmos_lvt l=20n nfin=4
Narb22 vss p22 vss vss nmos_lvt l=20n nfin=4
Narb23 vss p23 vss vss nmos_lvt l=20n nfin=4
Narb24 vss p24 vss vss nmos_lvt l=20n nfin=4
Narb25 vss p25 vss vss nmos_lvt l=20n nfin=4
Narb26 vss p26 vss vss nmos_lvt l=20n nfin=4
Narb27 vss p27 vss vss nmos_lvt l=20n nfin=4
Narb28 vss p28 vss vss nmos_lvt l=20n nfin=4
Narb29 vss p29 vss vss nmos_lvt l=20n nfin=4
Narb30 vss p30 vss vss nmos_lvt l=20n nfin=4
Narb31 vss p31 vss vss nmos_lvt l=20n nfin=4

* reference path inputs on ph0 and ph4
* Only the reference path's input inverters and the gates they drive load the ring, so the deck carries
* those devices of cells/refpath.sch, with the later gates in the state they hold between samples.
Nrpip rpa ph0 vdd vdd pmos_rvt l=20n nfin=1
Nrpin rpa ph0 vss vss nmos_lvt l=20n nfin=2
Nrpvp vss rpa rpv vdd pmos_rvt l=20n nfin=2
Nrpvn vss rpa vss vss nmos_rvt l=20n nfin=2
Nrpcp rck4b ph4 vdd vdd pmos_rvt l=20n nfin=1
Nrpcn rck4b ph4 vss vss nmos_rvt l=20n nfin=1
Nrpkp rck4 rck4b vdd vdd pmos_rvt l=20n nfin=2
Nrpkn rck4 rck4b vss vss nmos_rvt l=20n nfin=2
Nrpfp vdd rck4 vdd vdd pmos_rvt l=20n nfin=1 m=4
Nrpfn vss rck4 vss vss nmos_rvt l=20n nfin=1 m=4
Crpa rpa vss {cwire}
Crpv rpv vss {cwire}
Crck4b rck4b vss {cwire}
Crck4 rck4 vss {cwire}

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
