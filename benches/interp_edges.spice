* Monitor phases for the mismatch bench

* Placeholders are filled by clamon/bench_interp_mismatch.py before the run.
.param supply=@SUPPLY@ period=@PERIOD@ rise=@RISE@ start=@START@ load0=@LOAD0@ load1=@LOAD1@ load2=@LOAD2@ load3=@LOAD3@
.options method=trap

Vdd vdd 0 {supply}

* ring phases through 1 kOhm, ph(i) rising at start + i period/8, each in its running state from t = 0
* The trapezoids come from B sources and not PULSE, because every pulse corner is a breakpoint after which
* ngspice cuts the step tenfold, and those 16 corners a period took a quarter of the time points.
.func phase_wave(x) {trapezoid(x - period * floor(x / period))}
.func trapezoid(x) {x < rise ? x / rise : (x < period / 2 ? 1 : (x < period / 2 + rise ? 1 - (x - period / 2) / rise : 0))}
Bph0 phs0 0 V = {supply} * (time < start+0*period/8-rise/2 ? 0 : phase_wave(time - (start+0*period/8-rise/2)))
Rph0 phs0 ph0 1k
Bph1 phs1 0 V = {supply} * (time < start+1*period/8-rise/2 ? 0 : phase_wave(time - (start+1*period/8-rise/2)))
Rph1 phs1 ph1 1k
Bph2 phs2 0 V = {supply} * (time < start+2*period/8-rise/2 ? 0 : phase_wave(time - (start+2*period/8-rise/2)))
Rph2 phs2 ph2 1k
Bph3 phs3 0 V = {supply} * (time < start+3*period/8-rise/2 ? 0 : phase_wave(time - (start+3*period/8-rise/2)))
Rph3 phs3 ph3 1k
Bph4 phs4 0 V = {supply} * (time < start+0*period/8-rise/2 ? 1 : 1 - phase_wave(time - (start+0*period/8-rise/2)))
Rph4 phs4 ph4 1k
Bph5 phs5 0 V = {supply} * (time < start+1*period/8-rise/2 ? 1 : 1 - phase_wave(time - (start+1*period/8-rise/2)))
Rph5 phs5 ph5 1k
Bph6 phs6 0 V = {supply} * (time < start+2*period/8-rise/2 ? 1 : 1 - phase_wave(time - (start+2*period/8-rise/2)))
Rph6 phs6 ph6 1k
Bph7 phs7 0 V = {supply} * (time < start+3*period/8-rise/2 ? 1 : 1 - phase_wave(time - (start+3*period/8-rise/2)))
Rph7 phs7 ph7 1k

* reference held low, so the arbiters keep their last decision and load the phases as they do between samples
Vrs rs 0 {supply}
Rrs rs refin 1k
Nrp ref refin vdd vdd pmos_rvt l=20n nfin=4
Nrn ref refin 0 0 nmos_rvt l=20n nfin=4
Cref ref 0 {cwire}
Vzs zs 0 0
Rzs zs zero 1k

* load setting from the logic
Vld0 lds0 0 {load0}
Rld0 lds0 ld0 1k
Vld1 lds1 0 {load1}
Rld1 lds1 ld1 1k
Vld2 lds2 0 {load2}
Rld2 lds2 ld2 1k
Vld3 lds3 0 {load3}
Rld3 lds3 ld3 1k

* monitor, each output loaded by a logic input
Xmon ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref zero ld0 ld1 ld2 ld3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 vdd 0 monitor
Nlp0 mb0 m0 vdd vdd pmos_rvt l=20n nfin=1
Nln0 mb0 m0 0 0 nmos_rvt l=20n nfin=1
Nlp1 mb1 m1 vdd vdd pmos_rvt l=20n nfin=1
Nln1 mb1 m1 0 0 nmos_rvt l=20n nfin=1
Nlp2 mb2 m2 vdd vdd pmos_rvt l=20n nfin=1
Nln2 mb2 m2 0 0 nmos_rvt l=20n nfin=1
Nlp3 mb3 m3 vdd vdd pmos_rvt l=20n nfin=1
Nln3 mb3 m3 0 0 nmos_rvt l=20n nfin=1
Nlp4 mb4 m4 vdd vdd pmos_rvt l=20n nfin=1
Nln4 mb4 m4 0 0 nmos_rvt l=20n nfin=1
Nlp5 mb5 m5 vdd vdd pmos_rvt l=20n nfin=1
Nln5 mb5 m5 0 0 nmos_rvt l=20n nfin=1
Nlp6 mb6 m6 vdd vdd pmos_rvt l=20n nfin=1
Nln6 mb6 m6 0 0 nmos_rvt l=20n nfin=1
Nlp7 mb7 m7 vdd vdd pmos_rvt l=20n nfin=1
Nln7 mb7 m7 0 0 nmos_rvt l=20n nfin=1
Nlp8 mb8 m8 vdd vdd pmos_rvt l=20n nfin=1
Nln8 mb8 m8 0 0 nmos_rvt l=20n nfin=1
Nlp9 mb9 m9 vdd vdd pmos_rvt l=20n nfin=1
Nln9 mb9 m9 0 0 nmos_rvt l=20n nfin=1
Nlp10 mb10 m10 vdd vdd pmos_rvt l=20n nfin=1
Nln10 mb10 m10 0 0 nmos_rvt l=20n nfin=1
Nlp11 mb11 m11 vdd vdd pmos_rvt l=20n nfin=1
Nln11 mb11 m11 0 0 nmos_rvt l=20n nfin=1
Nlp12 mb12 m12 vdd vdd pmos_rvt l=20n nfin=1
Nln12 mb12 m12 0 0 nmos_rvt l=20n nfin=1
Nlp13 mb13 m13 vdd vdd pmos_rvt l=20n nfin=1
Nln13 mb13 m13 0 0 nmos_rvt l=20n nfin=1
Nlp14 mb14 m14 vdd vdd pmos_rvt l=20n nfin=1
Nln14 mb14 m14 0 0 nmos_rvt l=20n nfin=1
Nlp15 mb15 m15 vdd vdd pmos_rvt l=20n nfin=1
Nln15 mb15 m15 0 0 nmos_rvt l=20n nfin=1
Nlp16 mb16 m16 vdd vdd pmos_rvt l=20n nfin=1
Nln16 mb16 m16 0 0 nmos_rvt l=20n nfin=1
Nlp17 mb17 m17 vdd vdd pmos_rvt l=20n nfin=1
Nln17 mb17 m17 0 0 nmos_rvt l=20n nfin=1
Nlp18 mb18 m18 vdd vdd pmos_rvt l=20n nfin=1
Nln18 mb18 m18 0 0 nmos_rvt l=20n nfin=1
Nlp19 mb19 m19 vdd vdd pmos_rvt l=20n nfin=1
Nln19 mb19 m19 0 0 nmos_rvt l=20n nfin=1
Nlp20 mb20 m20 vdd vdd pmos_rvt l=20n nfin=1
Nln20 mb20 m20 0 0 nmos_rvt l=20n nfin=1
Nlp21 mb21 m21 vdd vdd pmos_rvt l=20n nfin=1
Nln21 mb21 m21 0 0 nmos_rvt l=20n nfin=1
Nlp22 mb22 m22 vdd vdd pmos_rvt l=20n nfin=1
Nln22 mb22 m22 0 0 nmos_rvt l=20n nfin=1
Nlp23 mb23 m23 vdd vdd pmos_rvt l=20n nfin=1
Nln23 mb23 m23 0 0 nmos_rvt l=20n nfin=1
Nlp24 mb24 m24 vdd vdd pmos_rvt l=20n nfin=1
Nln24 mb24 m24 0 0 nmos_rvt l=20n nfin=1
Nlp25 mb25 m25 vdd vdd pmos_rvt l=20n nfin=1
Nln25 mb25 m25 0 0 nmos_rvt l=20n nfin=1
Nlp26 mb26 m26 vdd vdd pmos_rvt l=20n nfin=1
Nln26 mb26 m26 0 0 nmos_rvt l=20n nfin=1
Nlp27 mb27 m27 vdd vdd pmos_rvt l=20n nfin=1
Nln27 mb27 m27 0 0 nmos_rvt l=20n nfin=1
Nlp28 mb28 m28 vdd vdd pmos_rvt l=20n nfin=1
Nln28 mb28 m28 0 0 nmos_rvt l=20n nfin=1
Nlp29 mb29 m29 vdd vdd pmos_rvt l=20n nfin=1
Nln29 mb29 m29 0 0 nmos_rvt l=20n nfin=1
Nlp30 mb30 m30 vdd vdd pmos_rvt l=20n nfin=1
Nln30 mb30 m30 0 0 nmos_rvt l=20n nfin=1
Nlp31 mb31 m31 vdd vdd pmos_rvt l=20n nfin=1
Nln31 mb31 m31 0 0 nmos_rvt l=20n nfin=1

* start from zero, because the latches have no unique operating point
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata @DATA@ v(xmon.p0) v(xmon.p1) v(xmon.p2) v(xmon.p3) v(xmon.p4) v(xmon.p5) v(xmon.p6) v(xmon.p7) v(xmon.p8) v(xmon.p9) v(xmon.p10) v(xmon.p11) v(xmon.p12) v(xmon.p13) v(xmon.p14) v(xmon.p15) v(xmon.p16) v(xmon.p17) v(xmon.p18) v(xmon.p19) v(xmon.p20) v(xmon.p21) v(xmon.p22) v(xmon.p23) v(xmon.p24) v(xmon.p25) v(xmon.p26) v(xmon.p27) v(xmon.p28) v(xmon.p29) v(xmon.p30) v(xmon.p31)
.endc
