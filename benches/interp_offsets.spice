* Arbiter offsets for the mismatch bench

* Placeholders are filled by clamon/bench_interp_mismatch.py for each bisection step. Each arbiter
* decides twice, first at the common level and differential input of its turn-on crossing, then at
* those of its turn-off crossing.
.param supply=@SUPPLY@
@LEVELS@
.options method=trap

Vdd vdd 0 {supply}

* arbiter clock through the driver sizes of refpath, low (reset) until each decision
* Start from zero, because the operating point of the latches takes hundreds of iterations.
Vck cks 0 PWL(0 0 40p 0 45p {supply} 150p {supply} 155p 0 200p 0 205p {supply})
Rck cks pn 1k
Nkp1 ckb pn vdd vdd pmos_rvt l=20n nfin=8
Nkn1 ckb pn 0 0 nmos_rvt l=20n nfin=8
Nkp2 clk ckb vdd vdd pmos_rvt l=20n nfin=32
Nkn2 clk ckb 0 0 nmos_rvt l=20n nfin=32
Cck clk 0 {cwire}

* arbiters, each input through the output impedance of an interpolator node, switched to the turn-off
* levels during the second reset, both outputs loaded by a logic input
Vpa0 pas0 0 PWL(0 {on_cm0+on_diff0/2} 160p {on_cm0+on_diff0/2} 165p {off_cm0+off_diff0/2})
Rpa0 pas0 pa0 {25k*res_scale}
Cpc0 pas0 pa0 {4f*cap_scale}
Cpa0 pa0 0 {cwire}
Vpb0 pbs0 0 PWL(0 {on_cm0-on_diff0/2} 160p {on_cm0-on_diff0/2} 165p {off_cm0-off_diff0/2})
Rpb0 pbs0 pb0 {25k*res_scale}
Cpd0 pbs0 pb0 {4f*cap_scale}
Cpb0 pb0 0 {cwire}
Xar0 pa0 pb0 clk m0 mb0 vdd 0 arbiter
Nlpm0 lm0 m0 vdd vdd pmos_rvt l=20n nfin=1
Nlnm0 lm0 m0 0 0 nmos_rvt l=20n nfin=1
Nlpmb0 lmb0 mb0 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb0 lmb0 mb0 0 0 nmos_rvt l=20n nfin=1
Vpa1 pas1 0 PWL(0 {on_cm1+on_diff1/2} 160p {on_cm1+on_diff1/2} 165p {off_cm1+off_diff1/2})
Rpa1 pas1 pa1 {25k*res_scale}
Cpc1 pas1 pa1 {4f*cap_scale}
Cpa1 pa1 0 {cwire}
Vpb1 pbs1 0 PWL(0 {on_cm1-on_diff1/2} 160p {on_cm1-on_diff1/2} 165p {off_cm1-off_diff1/2})
Rpb1 pbs1 pb1 {25k*res_scale}
Cpd1 pbs1 pb1 {4f*cap_scale}
Cpb1 pb1 0 {cwire}
Xar1 pa1 pb1 clk m1 mb1 vdd 0 arbiter
Nlpm1 lm1 m1 vdd vdd pmos_rvt l=20n nfin=1
Nlnm1 lm1 m1 0 0 nmos_rvt l=20n nfin=1
Nlpmb1 lmb1 mb1 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb1 lmb1 mb1 0 0 nmos_rvt l=20n nfin=1
Vpa2 pas2 0 PWL(0 {on_cm2+on_diff2/2} 160p {on_cm2+on_diff2/2} 165p {off_cm2+off_diff2/2})
Rpa2 pas2 pa2 {25k*res_scale}
Cpc2 pas2 pa2 {4f*cap_scale}
Cpa2 pa2 0 {cwire}
Vpb2 pbs2 0 PWL(0 {on_cm2-on_diff2/2} 160p {on_cm2-on_diff2/2} 165p {off_cm2-off_diff2/2})
Rpb2 pbs2 pb2 {25k*res_scale}
Cpd2 pbs2 pb2 {4f*cap_scale}
Cpb2 pb2 0 {cwire}
Xar2 pa2 pb2 clk m2 mb2 vdd 0 arbiter
Nlpm2 lm2 m2 vdd vdd pmos_rvt l=20n nfin=1
Nlnm2 lm2 m2 0 0 nmos_rvt l=20n nfin=1
Nlpmb2 lmb2 mb2 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb2 lmb2 mb2 0 0 nmos_rvt l=20n nfin=1
Vpa3 pas3 0 PWL(0 {on_cm3+on_diff3/2} 160p {on_cm3+on_diff3/2} 165p {off_cm3+off_diff3/2})
Rpa3 pas3 pa3 {25k*res_scale}
Cpc3 pas3 pa3 {4f*cap_scale}
Cpa3 pa3 0 {cwire}
Vpb3 pbs3 0 PWL(0 {on_cm3-on_diff3/2} 160p {on_cm3-on_diff3/2} 165p {off_cm3-off_diff3/2})
Rpb3 pbs3 pb3 {25k*res_scale}
Cpd3 pbs3 pb3 {4f*cap_scale}
Cpb3 pb3 0 {cwire}
Xar3 pa3 pb3 clk m3 mb3 vdd 0 arbiter
Nlpm3 lm3 m3 vdd vdd pmos_rvt l=20n nfin=1
Nlnm3 lm3 m3 0 0 nmos_rvt l=20n nfin=1
Nlpmb3 lmb3 mb3 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb3 lmb3 mb3 0 0 nmos_rvt l=20n nfin=1
Vpa4 pas4 0 PWL(0 {on_cm4+on_diff4/2} 160p {on_cm4+on_diff4/2} 165p {off_cm4+off_diff4/2})
Rpa4 pas4 pa4 {25k*res_scale}
Cpc4 pas4 pa4 {4f*cap_scale}
Cpa4 pa4 0 {cwire}
Vpb4 pbs4 0 PWL(0 {on_cm4-on_diff4/2} 160p {on_cm4-on_diff4/2} 165p {off_cm4-off_diff4/2})
Rpb4 pbs4 pb4 {25k*res_scale}
Cpd4 pbs4 pb4 {4f*cap_scale}
Cpb4 pb4 0 {cwire}
Xar4 pa4 pb4 clk m4 mb4 vdd 0 arbiter
Nlpm4 lm4 m4 vdd vdd pmos_rvt l=20n nfin=1
Nlnm4 lm4 m4 0 0 nmos_rvt l=20n nfin=1
Nlpmb4 lmb4 mb4 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb4 lmb4 mb4 0 0 nmos_rvt l=20n nfin=1
Vpa5 pas5 0 PWL(0 {on_cm5+on_diff5/2} 160p {on_cm5+on_diff5/2} 165p {off_cm5+off_diff5/2})
Rpa5 pas5 pa5 {25k*res_scale}
Cpc5 pas5 pa5 {4f*cap_scale}
Cpa5 pa5 0 {cwire}
Vpb5 pbs5 0 PWL(0 {on_cm5-on_diff5/2} 160p {on_cm5-on_diff5/2} 165p {off_cm5-off_diff5/2})
Rpb5 pbs5 pb5 {25k*res_scale}
Cpd5 pbs5 pb5 {4f*cap_scale}
Cpb5 pb5 0 {cwire}
Xar5 pa5 pb5 clk m5 mb5 vdd 0 arbiter
Nlpm5 lm5 m5 vdd vdd pmos_rvt l=20n nfin=1
Nlnm5 lm5 m5 0 0 nmos_rvt l=20n nfin=1
Nlpmb5 lmb5 mb5 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb5 lmb5 mb5 0 0 nmos_rvt l=20n nfin=1
Vpa6 pas6 0 PWL(0 {on_cm6+on_diff6/2} 160p {on_cm6+on_diff6/2} 165p {off_cm6+off_diff6/2})
Rpa6 pas6 pa6 {25k*res_scale}
Cpc6 pas6 pa6 {4f*cap_scale}
Cpa6 pa6 0 {cwire}
Vpb6 pbs6 0 PWL(0 {on_cm6-on_diff6/2} 160p {on_cm6-on_diff6/2} 165p {off_cm6-off_diff6/2})
Rpb6 pbs6 pb6 {25k*res_scale}
Cpd6 pbs6 pb6 {4f*cap_scale}
Cpb6 pb6 0 {cwire}
Xar6 pa6 pb6 clk m6 mb6 vdd 0 arbiter
Nlpm6 lm6 m6 vdd vdd pmos_rvt l=20n nfin=1
Nlnm6 lm6 m6 0 0 nmos_rvt l=20n nfin=1
Nlpmb6 lmb6 mb6 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb6 lmb6 mb6 0 0 nmos_rvt l=20n nfin=1
Vpa7 pas7 0 PWL(0 {on_cm7+on_diff7/2} 160p {on_cm7+on_diff7/2} 165p {off_cm7+off_diff7/2})
Rpa7 pas7 pa7 {25k*res_scale}
Cpc7 pas7 pa7 {4f*cap_scale}
Cpa7 pa7 0 {cwire}
Vpb7 pbs7 0 PWL(0 {on_cm7-on_diff7/2} 160p {on_cm7-on_diff7/2} 165p {off_cm7-off_diff7/2})
Rpb7 pbs7 pb7 {25k*res_scale}
Cpd7 pbs7 pb7 {4f*cap_scale}
Cpb7 pb7 0 {cwire}
Xar7 pa7 pb7 clk m7 mb7 vdd 0 arbiter
Nlpm7 lm7 m7 vdd vdd pmos_rvt l=20n nfin=1
Nlnm7 lm7 m7 0 0 nmos_rvt l=20n nfin=1
Nlpmb7 lmb7 mb7 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb7 lmb7 mb7 0 0 nmos_rvt l=20n nfin=1
Vpa8 pas8 0 PWL(0 {on_cm8+on_diff8/2} 160p {on_cm8+on_diff8/2} 165p {off_cm8+off_diff8/2})
Rpa8 pas8 pa8 {25k*res_scale}
Cpc8 pas8 pa8 {4f*cap_scale}
Cpa8 pa8 0 {cwire}
Vpb8 pbs8 0 PWL(0 {on_cm8-on_diff8/2} 160p {on_cm8-on_diff8/2} 165p {off_cm8-off_diff8/2})
Rpb8 pbs8 pb8 {25k*res_scale}
Cpd8 pbs8 pb8 {4f*cap_scale}
Cpb8 pb8 0 {cwire}
Xar8 pa8 pb8 clk m8 mb8 vdd 0 arbiter
Nlpm8 lm8 m8 vdd vdd pmos_rvt l=20n nfin=1
Nlnm8 lm8 m8 0 0 nmos_rvt l=20n nfin=1
Nlpmb8 lmb8 mb8 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb8 lmb8 mb8 0 0 nmos_rvt l=20n nfin=1
Vpa9 pas9 0 PWL(0 {on_cm9+on_diff9/2} 160p {on_cm9+on_diff9/2} 165p {off_cm9+off_diff9/2})
Rpa9 pas9 pa9 {25k*res_scale}
Cpc9 pas9 pa9 {4f*cap_scale}
Cpa9 pa9 0 {cwire}
Vpb9 pbs9 0 PWL(0 {on_cm9-on_diff9/2} 160p {on_cm9-on_diff9/2} 165p {off_cm9-off_diff9/2})
Rpb9 pbs9 pb9 {25k*res_scale}
Cpd9 pbs9 pb9 {4f*cap_scale}
Cpb9 pb9 0 {cwire}
Xar9 pa9 pb9 clk m9 mb9 vdd 0 arbiter
Nlpm9 lm9 m9 vdd vdd pmos_rvt l=20n nfin=1
Nlnm9 lm9 m9 0 0 nmos_rvt l=20n nfin=1
Nlpmb9 lmb9 mb9 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb9 lmb9 mb9 0 0 nmos_rvt l=20n nfin=1
Vpa10 pas10 0 PWL(0 {on_cm10+on_diff10/2} 160p {on_cm10+on_diff10/2} 165p {off_cm10+off_diff10/2})
Rpa10 pas10 pa10 {25k*res_scale}
Cpc10 pas10 pa10 {4f*cap_scale}
Cpa10 pa10 0 {cwire}
Vpb10 pbs10 0 PWL(0 {on_cm10-on_diff10/2} 160p {on_cm10-on_diff10/2} 165p {off_cm10-off_diff10/2})
Rpb10 pbs10 pb10 {25k*res_scale}
Cpd10 pbs10 pb10 {4f*cap_scale}
Cpb10 pb10 0 {cwire}
Xar10 pa10 pb10 clk m10 mb10 vdd 0 arbiter
Nlpm10 lm10 m10 vdd vdd pmos_rvt l=20n nfin=1
Nlnm10 lm10 m10 0 0 nmos_rvt l=20n nfin=1
Nlpmb10 lmb10 mb10 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb10 lmb10 mb10 0 0 nmos_rvt l=20n nfin=1
Vpa11 pas11 0 PWL(0 {on_cm11+on_diff11/2} 160p {on_cm11+on_diff11/2} 165p {off_cm11+off_diff11/2})
Rpa11 pas11 pa11 {25k*res_scale}
Cpc11 pas11 pa11 {4f*cap_scale}
Cpa11 pa11 0 {cwire}
Vpb11 pbs11 0 PWL(0 {on_cm11-on_diff11/2} 160p {on_cm11-on_diff11/2} 165p {off_cm11-off_diff11/2})
Rpb11 pbs11 pb11 {25k*res_scale}
Cpd11 pbs11 pb11 {4f*cap_scale}
Cpb11 pb11 0 {cwire}
Xar11 pa11 pb11 clk m11 mb11 vdd 0 arbiter
Nlpm11 lm11 m11 vdd vdd pmos_rvt l=20n nfin=1
Nlnm11 lm11 m11 0 0 nmos_rvt l=20n nfin=1
Nlpmb11 lmb11 mb11 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb11 lmb11 mb11 0 0 nmos_rvt l=20n nfin=1
Vpa12 pas12 0 PWL(0 {on_cm12+on_diff12/2} 160p {on_cm12+on_diff12/2} 165p {off_cm12+off_diff12/2})
Rpa12 pas12 pa12 {25k*res_scale}
Cpc12 pas12 pa12 {4f*cap_scale}
Cpa12 pa12 0 {cwire}
Vpb12 pbs12 0 PWL(0 {on_cm12-on_diff12/2} 160p {on_cm12-on_diff12/2} 165p {off_cm12-off_diff12/2})
Rpb12 pbs12 pb12 {25k*res_scale}
Cpd12 pbs12 pb12 {4f*cap_scale}
Cpb12 pb12 0 {cwire}
Xar12 pa12 pb12 clk m12 mb12 vdd 0 arbiter
Nlpm12 lm12 m12 vdd vdd pmos_rvt l=20n nfin=1
Nlnm12 lm12 m12 0 0 nmos_rvt l=20n nfin=1
Nlpmb12 lmb12 mb12 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb12 lmb12 mb12 0 0 nmos_rvt l=20n nfin=1
Vpa13 pas13 0 PWL(0 {on_cm13+on_diff13/2} 160p {on_cm13+on_diff13/2} 165p {off_cm13+off_diff13/2})
Rpa13 pas13 pa13 {25k*res_scale}
Cpc13 pas13 pa13 {4f*cap_scale}
Cpa13 pa13 0 {cwire}
Vpb13 pbs13 0 PWL(0 {on_cm13-on_diff13/2} 160p {on_cm13-on_diff13/2} 165p {off_cm13-off_diff13/2})
Rpb13 pbs13 pb13 {25k*res_scale}
Cpd13 pbs13 pb13 {4f*cap_scale}
Cpb13 pb13 0 {cwire}
Xar13 pa13 pb13 clk m13 mb13 vdd 0 arbiter
Nlpm13 lm13 m13 vdd vdd pmos_rvt l=20n nfin=1
Nlnm13 lm13 m13 0 0 nmos_rvt l=20n nfin=1
Nlpmb13 lmb13 mb13 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb13 lmb13 mb13 0 0 nmos_rvt l=20n nfin=1
Vpa14 pas14 0 PWL(0 {on_cm14+on_diff14/2} 160p {on_cm14+on_diff14/2} 165p {off_cm14+off_diff14/2})
Rpa14 pas14 pa14 {25k*res_scale}
Cpc14 pas14 pa14 {4f*cap_scale}
Cpa14 pa14 0 {cwire}
Vpb14 pbs14 0 PWL(0 {on_cm14-on_diff14/2} 160p {on_cm14-on_diff14/2} 165p {off_cm14-off_diff14/2})
Rpb14 pbs14 pb14 {25k*res_scale}
Cpd14 pbs14 pb14 {4f*cap_scale}
Cpb14 pb14 0 {cwire}
Xar14 pa14 pb14 clk m14 mb14 vdd 0 arbiter
Nlpm14 lm14 m14 vdd vdd pmos_rvt l=20n nfin=1
Nlnm14 lm14 m14 0 0 nmos_rvt l=20n nfin=1
Nlpmb14 lmb14 mb14 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb14 lmb14 mb14 0 0 nmos_rvt l=20n nfin=1
Vpa15 pas15 0 PWL(0 {on_cm15+on_diff15/2} 160p {on_cm15+on_diff15/2} 165p {off_cm15+off_diff15/2})
Rpa15 pas15 pa15 {25k*res_scale}
Cpc15 pas15 pa15 {4f*cap_scale}
Cpa15 pa15 0 {cwire}
Vpb15 pbs15 0 PWL(0 {on_cm15-on_diff15/2} 160p {on_cm15-on_diff15/2} 165p {off_cm15-off_diff15/2})
Rpb15 pbs15 pb15 {25k*res_scale}
Cpd15 pbs15 pb15 {4f*cap_scale}
Cpb15 pb15 0 {cwire}
Xar15 pa15 pb15 clk m15 mb15 vdd 0 arbiter
Nlpm15 lm15 m15 vdd vdd pmos_rvt l=20n nfin=1
Nlnm15 lm15 m15 0 0 nmos_rvt l=20n nfin=1
Nlpmb15 lmb15 mb15 vdd vdd pmos_rvt l=20n nfin=1
Nlnmb15 lmb15 mb15 0 0 nmos_rvt l=20n nfin=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 320p 0 @STEP@ uic
wrdata @DATA@ v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15)
.endc
