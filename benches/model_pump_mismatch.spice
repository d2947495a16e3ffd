* Pump trim legs and presets over mismatch copies

* One copy of bias, pump and presets as in the IP. The presets sit on the pump side of the ammeter in
* loop mode, with the ring's V-to-I as their load, so their leakage counts as in the loop.
.subckt pump_legs ups upbs dns dnbs t0s t1s t2s t3s vx vdd vss
Rbias_en vdd bias_en 1k
Rlow vss low 1k
Rup ups up 1k
Rupb upbs upb 1k
Rdn dns dn 1k
Rdnb dnbs dnb 1k
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Xbias bias_en ib_cp ib_pre vdd vss bias
Vm vx out 0
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp out vdd vss cp
Xpresets ib_pre low low out vc vdd vss presets
Xvtoi vc vbp vbn vdd vss ring_vtoi
.ends

* Start from zero with uic and a supply ramp, because the operating point of the pump's dump loop
* does not converge at ff
.options rshunt=1e11 method=gear klu
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vss vss 0 0
Vx vx vss @CONTROL@

* short steps over the start-up and after each switching instant, long steps while the currents hold
* A source with a corner at each forced point sets the solver's time points, because a long step that lands
* on a switching instant of 20 copies does not converge. Each corner is a breakpoint, after which ngspice
* cuts the step to a tenth, so the start-up corners are spaced at twice the maximum step.
Vgrid grid 0 pwl(@GRID@)
Rgrid grid 0 1k

* up and down paired and then down alone at each trim leg in turn
Vup ups 0 pwl(@UP@)
Vupb upbs 0 pwl(@UPB@)
Vdn dns 0 pwl(@DN@)
Vdnb dnbs 0 pwl(@DNB@)
Vt0 t0s 0 pwl(@TRIM0@)
Vt1 t1s 0 pwl(@TRIM1@)
Vt2 t2s 0 pwl(@TRIM2@)
Vt3 t3s 0 pwl(@TRIM3@)

* copies
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata legs.txt @VECTORS@
.endc
