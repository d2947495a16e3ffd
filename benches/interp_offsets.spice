* Arbiter offsets for the mismatch bench

* Placeholders are filled by clamon/bench_interp_mismatch.py for each bisection step. Each arbiter
* decides twice, first at the common level and differential input of its turn-on crossing, then at
* those of its turn-off crossing.
.param supply=@SUPPLY@
@LEVELS@
.options method=trap

Vdd vdd 0 {supply}

* arbiter clock through the driver sizes of refpath, low (reset) until each decision
Vck cks 0 PWL(0 0 40p 0 45p {supply} 125p {supply} 130p 0 175p 0 180p {supply})
Rck cks pn 1k
Nkp1 ckb pn vdd vdd pmos_rvt l=20n nfin=8
Nkn1 ckb pn 0 0 nmos_rvt l=20n nfin=8
Nkp2 clk ckb vdd vdd pmos_rvt l=20n nfin=32
Nkn2 clk ckb 0 0 nmos_rvt l=20n nfin=32
Cck clk 0 {cwire}

* arbiters, inputs through 1 kOhm, switched to the turn-off levels during the second reset, outputs
* loaded by a logic input
Vpa0 pas0 0 PWL(0 {on_cm0+on_diff0/2} 135p {on_cm0+on_diff0/2} 140p {off_cm0+off_diff0/2})
Rpa0 pas0 pa0 1k
Vpb0 pbs0 0 PWL(0 {on_cm0-on_diff0/2} 135p {on_cm0-on_diff0/2} 140p {off_cm0-off_diff0/2})
Rpb0 pbs0 pb0 1k
Xar0 pa0 pb0 clk m0 vdd 0 arbiter
Nlp0 mb0 m0 vdd vdd pmos_rvt l=20n nfin=1
Nln0 mb0 m0 0 0 nmos_rvt l=20n nfin=1
Vpa1 pas1 0 PWL(0 {on_cm1+on_diff1/2} 135p {on_cm1+on_diff1/2} 140p {off_cm1+off_diff1/2})
Rpa1 pas1 pa1 1k
Vpb1 pbs1 0 PWL(0 {on_cm1-on_diff1/2} 135p {on_cm1-on_diff1/2} 140p {off_cm1-off_diff1/2})
Rpb1 pbs1 pb1 1k
Xar1 pa1 pb1 clk m1 vdd 0 arbiter
Nlp1 mb1 m1 vdd vdd pmos_rvt l=20n nfin=1
Nln1 mb1 m1 0 0 nmos_rvt l=20n nfin=1
Vpa2 pas2 0 PWL(0 {on_cm2+on_diff2/2} 135p {on_cm2+on_diff2/2} 140p {off_cm2+off_diff2/2})
Rpa2 pas2 pa2 1k
Vpb2 pbs2 0 PWL(0 {on_cm2-on_diff2/2} 135p {on_cm2-on_diff2/2} 140p {off_cm2-off_diff2/2})
Rpb2 pbs2 pb2 1k
Xar2 pa2 pb2 clk m2 vdd 0 arbiter
Nlp2 mb2 m2 vdd vdd pmos_rvt l=20n nfin=1
Nln2 mb2 m2 0 0 nmos_rvt l=20n nfin=1
Vpa3 pas3 0 PWL(0 {on_cm3+on_diff3/2} 135p {on_cm3+on_diff3/2} 140p {off_cm3+off_diff3/2})
Rpa3 pas3 pa3 1k
Vpb3 pbs3 0 PWL(0 {on_cm3-on_diff3/2} 135p {on_cm3-on_diff3/2} 140p {off_cm3-off_diff3/2})
Rpb3 pbs3 pb3 1k
Xar3 pa3 pb3 clk m3 vdd 0 arbiter
Nlp3 mb3 m3 vdd vdd pmos_rvt l=20n nfin=1
Nln3 mb3 m3 0 0 nmos_rvt l=20n nfin=1
Vpa4 pas4 0 PWL(0 {on_cm4+on_diff4/2} 135p {on_cm4+on_diff4/2} 140p {off_cm4+off_diff4/2})
Rpa4 pas4 pa4 1k
Vpb4 pbs4 0 PWL(0 {on_cm4-on_diff4/2} 135p {on_cm4-on_diff4/2} 140p {off_cm4-off_diff4/2})
Rpb4 pbs4 pb4 1k
Xar4 pa4 pb4 clk m4 vdd 0 arbiter
Nlp4 mb4 m4 vdd vdd pmos_rvt l=20n nfin=1
Nln4 mb4 m4 0 0 nmos_rvt l=20n nfin=1
Vpa5 pas5 0 PWL(0 {on_cm5+on_diff5/2} 135p {on_cm5+on_diff5/2} 140p {off_cm5+off_diff5/2})
Rpa5 pas5 pa5 1k
Vpb5 pbs5 0 PWL(0 {on_cm5-on_diff5/2} 135p {on_cm5-on_diff5/2} 140p {off_cm5-off_diff5/2})
Rpb5 pbs5 pb5 1k
Xar5 pa5 pb5 clk m5 vdd 0 arbiter
Nlp5 mb5 m5 vdd vdd pmos_rvt l=20n nfin=1
Nln5 mb5 m5 0 0 nmos_rvt l=20n nfin=1
Vpa6 pas6 0 PWL(0 {on_cm6+on_diff6/2} 135p {on_cm6+on_diff6/2} 140p {off_cm6+off_diff6/2})
Rpa6 pas6 pa6 1k
Vpb6 pbs6 0 PWL(0 {on_cm6-on_diff6/2} 135p {on_cm6-on_diff6/2} 140p {off_cm6-off_diff6/2})
Rpb6 pbs6 pb6 1k
Xar6 pa6 pb6 clk m6 vdd 0 arbiter
Nlp6 mb6 m6 vdd vdd pmos_rvt l=20n nfin=1
Nln6 mb6 m6 0 0 nmos_rvt l=20n nfin=1
Vpa7 pas7 0 PWL(0 {on_cm7+on_diff7/2} 135p {on_cm7+on_diff7/2} 140p {off_cm7+off_diff7/2})
Rpa7 pas7 pa7 1k
Vpb7 pbs7 0 PWL(0 {on_cm7-on_diff7/2} 135p {on_cm7-on_diff7/2} 140p {off_cm7-off_diff7/2})
Rpb7 pbs7 pb7 1k
Xar7 pa7 pb7 clk m7 vdd 0 arbiter
Nlp7 mb7 m7 vdd vdd pmos_rvt l=20n nfin=1
Nln7 mb7 m7 0 0 nmos_rvt l=20n nfin=1
Vpa8 pas8 0 PWL(0 {on_cm8+on_diff8/2} 135p {on_cm8+on_diff8/2} 140p {off_cm8+off_diff8/2})
Rpa8 pas8 pa8 1k
Vpb8 pbs8 0 PWL(0 {on_cm8-on_diff8/2} 135p {on_cm8-on_diff8/2} 140p {off_cm8-off_diff8/2})
Rpb8 pbs8 pb8 1k
Xar8 pa8 pb8 clk m8 vdd 0 arbiter
Nlp8 mb8 m8 vdd vdd pmos_rvt l=20n nfin=1
Nln8 mb8 m8 0 0 nmos_rvt l=20n nfin=1
Vpa9 pas9 0 PWL(0 {on_cm9+on_diff9/2} 135p {on_cm9+on_diff9/2} 140p {off_cm9+off_diff9/2})
Rpa9 pas9 pa9 1k
Vpb9 pbs9 0 PWL(0 {on_cm9-on_diff9/2} 135p {on_cm9-on_diff9/2} 140p {off_cm9-off_diff9/2})
Rpb9 pbs9 pb9 1k
Xar9 pa9 pb9 clk m9 vdd 0 arbiter
Nlp9 mb9 m9 vdd vdd pmos_rvt l=20n nfin=1
Nln9 mb9 m9 0 0 nmos_rvt l=20n nfin=1
Vpa10 pas10 0 PWL(0 {on_cm10+on_diff10/2} 135p {on_cm10+on_diff10/2} 140p {off_cm10+off_diff10/2})
Rpa10 pas10 pa10 1k
Vpb10 pbs10 0 PWL(0 {on_cm10-on_diff10/2} 135p {on_cm10-on_diff10/2} 140p {off_cm10-off_diff10/2})
Rpb10 pbs10 pb10 1k
Xar10 pa10 pb10 clk m10 vdd 0 arbiter
Nlp10 mb10 m10 vdd vdd pmos_rvt l=20n nfin=1
Nln10 mb10 m10 0 0 nmos_rvt l=20n nfin=1
Vpa11 pas11 0 PWL(0 {on_cm11+on_diff11/2} 135p {on_cm11+on_diff11/2} 140p {off_cm11+off_diff11/2})
Rpa11 pas11 pa11 1k
Vpb11 pbs11 0 PWL(0 {on_cm11-on_diff11/2} 135p {on_cm11-on_diff11/2} 140p {off_cm11-off_diff11/2})
Rpb11 pbs11 pb11 1k
Xar11 pa11 pb11 clk m11 vdd 0 arbiter
Nlp11 mb11 m11 vdd vdd pmos_rvt l=20n nfin=1
Nln11 mb11 m11 0 0 nmos_rvt l=20n nfin=1
Vpa12 pas12 0 PWL(0 {on_cm12+on_diff12/2} 135p {on_cm12+on_diff12/2} 140p {off_cm12+off_diff12/2})
Rpa12 pas12 pa12 1k
Vpb12 pbs12 0 PWL(0 {on_cm12-on_diff12/2} 135p {on_cm12-on_diff12/2} 140p {off_cm12-off_diff12/2})
Rpb12 pbs12 pb12 1k
Xar12 pa12 pb12 clk m12 vdd 0 arbiter
Nlp12 mb12 m12 vdd vdd pmos_rvt l=20n nfin=1
Nln12 mb12 m12 0 0 nmos_rvt l=20n nfin=1
Vpa13 pas13 0 PWL(0 {on_cm13+on_diff13/2} 135p {on_cm13+on_diff13/2} 140p {off_cm13+off_diff13/2})
Rpa13 pas13 pa13 1k
Vpb13 pbs13 0 PWL(0 {on_cm13-on_diff13/2} 135p {on_cm13-on_diff13/2} 140p {off_cm13-off_diff13/2})
Rpb13 pbs13 pb13 1k
Xar13 pa13 pb13 clk m13 vdd 0 arbiter
Nlp13 mb13 m13 vdd vdd pmos_rvt l=20n nfin=1
Nln13 mb13 m13 0 0 nmos_rvt l=20n nfin=1
Vpa14 pas14 0 PWL(0 {on_cm14+on_diff14/2} 135p {on_cm14+on_diff14/2} 140p {off_cm14+off_diff14/2})
Rpa14 pas14 pa14 1k
Vpb14 pbs14 0 PWL(0 {on_cm14-on_diff14/2} 135p {on_cm14-on_diff14/2} 140p {off_cm14-off_diff14/2})
Rpb14 pbs14 pb14 1k
Xar14 pa14 pb14 clk m14 vdd 0 arbiter
Nlp14 mb14 m14 vdd vdd pmos_rvt l=20n nfin=1
Nln14 mb14 m14 0 0 nmos_rvt l=20n nfin=1
Vpa15 pas15 0 PWL(0 {on_cm15+on_diff15/2} 135p {on_cm15+on_diff15/2} 140p {off_cm15+off_diff15/2})
Rpa15 pas15 pa15 1k
Vpb15 pbs15 0 PWL(0 {on_cm15-on_diff15/2} 135p {on_cm15-on_diff15/2} 140p {off_cm15-off_diff15/2})
Rpb15 pbs15 pb15 1k
Xar15 pa15 pb15 clk m15 vdd 0 arbiter
Nlp15 mb15 m15 vdd vdd pmos_rvt l=20n nfin=1
Nln15 mb15 m15 0 0 nmos_rvt l=20n nfin=1
Vpa16 pas16 0 PWL(0 {on_cm16+on_diff16/2} 135p {on_cm16+on_diff16/2} 140p {off_cm16+off_diff16/2})
Rpa16 pas16 pa16 1k
Vpb16 pbs16 0 PWL(0 {on_cm16-on_diff16/2} 135p {on_cm16-on_diff16/2} 140p {off_cm16-off_diff16/2})
Rpb16 pbs16 pb16 1k
Xar16 pa16 pb16 clk m16 vdd 0 arbiter
Nlp16 mb16 m16 vdd vdd pmos_rvt l=20n nfin=1
Nln16 mb16 m16 0 0 nmos_rvt l=20n nfin=1
Vpa17 pas17 0 PWL(0 {on_cm17+on_diff17/2} 135p {on_cm17+on_diff17/2} 140p {off_cm17+off_diff17/2})
Rpa17 pas17 pa17 1k
Vpb17 pbs17 0 PWL(0 {on_cm17-on_diff17/2} 135p {on_cm17-on_diff17/2} 140p {off_cm17-off_diff17/2})
Rpb17 pbs17 pb17 1k
Xar17 pa17 pb17 clk m17 vdd 0 arbiter
Nlp17 mb17 m17 vdd vdd pmos_rvt l=20n nfin=1
Nln17 mb17 m17 0 0 nmos_rvt l=20n nfin=1
Vpa18 pas18 0 PWL(0 {on_cm18+on_diff18/2} 135p {on_cm18+on_diff18/2} 140p {off_cm18+off_diff18/2})
Rpa18 pas18 pa18 1k
Vpb18 pbs18 0 PWL(0 {on_cm18-on_diff18/2} 135p {on_cm18-on_diff18/2} 140p {off_cm18-off_diff18/2})
Rpb18 pbs18 pb18 1k
Xar18 pa18 pb18 clk m18 vdd 0 arbiter
Nlp18 mb18 m18 vdd vdd pmos_rvt l=20n nfin=1
Nln18 mb18 m18 0 0 nmos_rvt l=20n nfin=1
Vpa19 pas19 0 PWL(0 {on_cm19+on_diff19/2} 135p {on_cm19+on_diff19/2} 140p {off_cm19+off_diff19/2})
Rpa19 pas19 pa19 1k
Vpb19 pbs19 0 PWL(0 {on_cm19-on_diff19/2} 135p {on_cm19-on_diff19/2} 140p {off_cm19-off_diff19/2})
Rpb19 pbs19 pb19 1k
Xar19 pa19 pb19 clk m19 vdd 0 arbiter
Nlp19 mb19 m19 vdd vdd pmos_rvt l=20n nfin=1
Nln19 mb19 m19 0 0 nmos_rvt l=20n nfin=1
Vpa20 pas20 0 PWL(0 {on_cm20+on_diff20/2} 135p {on_cm20+on_diff20/2} 140p {off_cm20+off_diff20/2})
Rpa20 pas20 pa20 1k
Vpb20 pbs20 0 PWL(0 {on_cm20-on_diff20/2} 135p {on_cm20-on_diff20/2} 140p {off_cm20-off_diff20/2})
Rpb20 pbs20 pb20 1k
Xar20 pa20 pb20 clk m20 vdd 0 arbiter
Nlp20 mb20 m20 vdd vdd pmos_rvt l=20n nfin=1
Nln20 mb20 m20 0 0 nmos_rvt l=20n nfin=1
Vpa21 pas21 0 PWL(0 {on_cm21+on_diff21/2} 135p {on_cm21+on_diff21/2} 140p {off_cm21+off_diff21/2})
Rpa21 pas21 pa21 1k
Vpb21 pbs21 0 PWL(0 {on_cm21-on_diff21/2} 135p {on_cm21-on_diff21/2} 140p {off_cm21-off_diff21/2})
Rpb21 pbs21 pb21 1k
Xar21 pa21 pb21 clk m21 vdd 0 arbiter
Nlp21 mb21 m21 vdd vdd pmos_rvt l=20n nfin=1
Nln21 mb21 m21 0 0 nmos_rvt l=20n nfin=1
Vpa22 pas22 0 PWL(0 {on_cm22+on_diff22/2} 135p {on_cm22+on_diff22/2} 140p {off_cm22+off_diff22/2})
Rpa22 pas22 pa22 1k
Vpb22 pbs22 0 PWL(0 {on_cm22-on_diff22/2} 135p {on_cm22-on_diff22/2} 140p {off_cm22-off_diff22/2})
Rpb22 pbs22 pb22 1k
Xar22 pa22 pb22 clk m22 vdd 0 arbiter
Nlp22 mb22 m22 vdd vdd pmos_rvt l=20n nfin=1
Nln22 mb22 m22 0 0 nmos_rvt l=20n nfin=1
Vpa23 pas23 0 PWL(0 {on_cm23+on_diff23/2} 135p {on_cm23+on_diff23/2} 140p {off_cm23+off_diff23/2})
Rpa23 pas23 pa23 1k
Vpb23 pbs23 0 PWL(0 {on_cm23-on_diff23/2} 135p {on_cm23-on_diff23/2} 140p {off_cm23-off_diff23/2})
Rpb23 pbs23 pb23 1k
Xar23 pa23 pb23 clk m23 vdd 0 arbiter
Nlp23 mb23 m23 vdd vdd pmos_rvt l=20n nfin=1
Nln23 mb23 m23 0 0 nmos_rvt l=20n nfin=1
Vpa24 pas24 0 PWL(0 {on_cm24+on_diff24/2} 135p {on_cm24+on_diff24/2} 140p {off_cm24+off_diff24/2})
Rpa24 pas24 pa24 1k
Vpb24 pbs24 0 PWL(0 {on_cm24-on_diff24/2} 135p {on_cm24-on_diff24/2} 140p {off_cm24-off_diff24/2})
Rpb24 pbs24 pb24 1k
Xar24 pa24 pb24 clk m24 vdd 0 arbiter
Nlp24 mb24 m24 vdd vdd pmos_rvt l=20n nfin=1
Nln24 mb24 m24 0 0 nmos_rvt l=20n nfin=1
Vpa25 pas25 0 PWL(0 {on_cm25+on_diff25/2} 135p {on_cm25+on_diff25/2} 140p {off_cm25+off_diff25/2})
Rpa25 pas25 pa25 1k
Vpb25 pbs25 0 PWL(0 {on_cm25-on_diff25/2} 135p {on_cm25-on_diff25/2} 140p {off_cm25-off_diff25/2})
Rpb25 pbs25 pb25 1k
Xar25 pa25 pb25 clk m25 vdd 0 arbiter
Nlp25 mb25 m25 vdd vdd pmos_rvt l=20n nfin=1
Nln25 mb25 m25 0 0 nmos_rvt l=20n nfin=1
Vpa26 pas26 0 PWL(0 {on_cm26+on_diff26/2} 135p {on_cm26+on_diff26/2} 140p {off_cm26+off_diff26/2})
Rpa26 pas26 pa26 1k
Vpb26 pbs26 0 PWL(0 {on_cm26-on_diff26/2} 135p {on_cm26-on_diff26/2} 140p {off_cm26-off_diff26/2})
Rpb26 pbs26 pb26 1k
Xar26 pa26 pb26 clk m26 vdd 0 arbiter
Nlp26 mb26 m26 vdd vdd pmos_rvt l=20n nfin=1
Nln26 mb26 m26 0 0 nmos_rvt l=20n nfin=1
Vpa27 pas27 0 PWL(0 {on_cm27+on_diff27/2} 135p {on_cm27+on_diff27/2} 140p {off_cm27+off_diff27/2})
Rpa27 pas27 pa27 1k
Vpb27 pbs27 0 PWL(0 {on_cm27-on_diff27/2} 135p {on_cm27-on_diff27/2} 140p {off_cm27-off_diff27/2})
Rpb27 pbs27 pb27 1k
Xar27 pa27 pb27 clk m27 vdd 0 arbiter
Nlp27 mb27 m27 vdd vdd pmos_rvt l=20n nfin=1
Nln27 mb27 m27 0 0 nmos_rvt l=20n nfin=1
Vpa28 pas28 0 PWL(0 {on_cm28+on_diff28/2} 135p {on_cm28+on_diff28/2} 140p {off_cm28+off_diff28/2})
Rpa28 pas28 pa28 1k
Vpb28 pbs28 0 PWL(0 {on_cm28-on_diff28/2} 135p {on_cm28-on_diff28/2} 140p {off_cm28-off_diff28/2})
Rpb28 pbs28 pb28 1k
Xar28 pa28 pb28 clk m28 vdd 0 arbiter
Nlp28 mb28 m28 vdd vdd pmos_rvt l=20n nfin=1
Nln28 mb28 m28 0 0 nmos_rvt l=20n nfin=1
Vpa29 pas29 0 PWL(0 {on_cm29+on_diff29/2} 135p {on_cm29+on_diff29/2} 140p {off_cm29+off_diff29/2})
Rpa29 pas29 pa29 1k
Vpb29 pbs29 0 PWL(0 {on_cm29-on_diff29/2} 135p {on_cm29-on_diff29/2} 140p {off_cm29-off_diff29/2})
Rpb29 pbs29 pb29 1k
Xar29 pa29 pb29 clk m29 vdd 0 arbiter
Nlp29 mb29 m29 vdd vdd pmos_rvt l=20n nfin=1
Nln29 mb29 m29 0 0 nmos_rvt l=20n nfin=1
Vpa30 pas30 0 PWL(0 {on_cm30+on_diff30/2} 135p {on_cm30+on_diff30/2} 140p {off_cm30+off_diff30/2})
Rpa30 pas30 pa30 1k
Vpb30 pbs30 0 PWL(0 {on_cm30-on_diff30/2} 135p {on_cm30-on_diff30/2} 140p {off_cm30-off_diff30/2})
Rpb30 pbs30 pb30 1k
Xar30 pa30 pb30 clk m30 vdd 0 arbiter
Nlp30 mb30 m30 vdd vdd pmos_rvt l=20n nfin=1
Nln30 mb30 m30 0 0 nmos_rvt l=20n nfin=1
Vpa31 pas31 0 PWL(0 {on_cm31+on_diff31/2} 135p {on_cm31+on_diff31/2} 140p {off_cm31+off_diff31/2})
Rpa31 pas31 pa31 1k
Vpb31 pbs31 0 PWL(0 {on_cm31-on_diff31/2} 135p {on_cm31-on_diff31/2} 140p {off_cm31-off_diff31/2})
Rpb31 pbs31 pb31 1k
Xar31 pa31 pb31 clk m31 vdd 0 arbiter
Nlp31 mb31 m31 vdd vdd pmos_rvt l=20n nfin=1
Nln31 mb31 m31 0 0 nmos_rvt l=20n nfin=1

* start from zero, because the operating point of the latches takes hundreds of iterations
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 260p 0 @STEP@ uic
wrdata @DATA@ v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15) v(m16) v(m17) v(m18) v(m19) v(m20) v(m21) v(m22) v(m23) v(m24) v(m25) v(m26) v(m27) v(m28) v(m29) v(m30) v(m31)
.endc
