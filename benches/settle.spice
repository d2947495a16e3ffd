* Settling run with a behavioural ring and divider

* supplies and the reference through its source impedance and buffer
.options method=trap
Vdd vdd 0 @VDD@
Vss vss 0 0
Vref ref_src 0 PULSE(0 @VDD@ @REF_START@ 15p 15p @REF_HIGH@ @REF_PERIOD@)
Rref ref_src ref_in 1k
Xrefbuf ref_in ref ref_clk vdd vss refbuf
Nrp rcl ref_clk vdd vdd pmos_rvt l=20n nfin=2
Nrn rcl ref_clk vss vss nmos_rvt l=20n nfin=2
Crl rcl vss {cwire}

* bias on from the start, detector enabled after its flip-flops are cleared
Ven en_src 0 PWL(0 0 @ENABLE@ 0 @ENABLE_END@ @VDD@)
Ren en_src en 1k
Vbias_en bias_en_src 0 @VDD@
Rbias_en bias_en_src bias_en 1k

* presets hold vc at V_mid, then close the loop
Vsel0 sel0_src 0 0
Rsel0 sel0_src sel0 1k
Vsel1 sel1_src 0 PWL(0 @VDD@ @CLOSE@ @VDD@ @CLOSE_END@ 0)
Rsel1 sel1_src sel1 1k

* pump trim
Vt0 t0_src 0 @T0@
Rt0 t0_src t0 1k
Vt1 t1_src 0 @T1@
Rt1 t1_src t1 1k
Vt2 t2_src 0 @T2@
Rt2 t2_src t2 1k
Vt3 t3_src 0 @T3@
Rt3 t3_src t3 1k

* loop, with the ring's own V-to-I stage as the load on vc
Xpfd ref fb up upb dn dnb en vdd vss pfd
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd vss cp
Xfilter vctrl vss filter
Xbias bias_en ib_cp ib_pre vdd vss bias
Xpresets ib_pre sel0 sel1 vctrl vc vdd vss presets
Xvtoi vc vbp vbn vdd vss ring_vtoi

* behavioural ring and divider fitted at this corner
.include @VCODIV@
Xvco vc fb phase vdd vss settle_vcodiv a0=@A0@ a1=@A1@ a2=@A2@ ndiv=@NDIV@ fref=@FREF@ phase0=@PHASE0@
+ delay=@DELAY@

* short steps near every edge, long steps between them
* No run of this deck has recovered from a failed Newton step (doc/failures/settle-step-collapse.md), so a
* step must not be long where a block switches.
Xpacer vc phase vss settle_pacer a0=@A0@ a1=@A1@ a2=@A2@ ndiv=@NDIV@ fref=@FREF@ phase0=@PHASE0@
+ delay=@DELAY@ tref=@REF_END@ tstart=@PACE_START@ fine=@FINE@ coarse=@COARSE@

* start with the filter charged to V_mid and skip the operating point
* The detector's flip-flops have no unique operating point, so the run starts from initial conditions.
* Precharging C1 through the presets would take some 40 ns, so every filter node starts at V_mid.
.ic v(phase)=0 @HELD@

* Give the supply its initial value too, because uic otherwise starts every capacitor to vdd (the pump
* amplifier's compensation) as if vdd were 0 V and kicks its far node above the rail.
.ic v(vdd)=@VDD@

* bias, presets and pump settled at V_mid
@PUMP_STATE@

.control
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 @STEP@ uic
wrdata settle.dat v(ref) v(fb) v(vc) v(vctrl) v(phase)
.endc
