* Detector, pump, bias and presets over mismatch copies

* One copy of the blocks as in the IP, with its own source resistors and loads
* The feedback edge passes a reference buffer of its own, so both detector inputs see the same drive.
.subckt pump_copy refs fbs ens t0s t1s t2s t3s vdd vss
Rref refs ref_in 1k
Rfb fbs fb_in 1k
Xref ref_in ref ref_clk vdd vss refbuf
Xfb fb_in fb fb_clk vdd vss refbuf
Ren ens en 1k
Rbias_en vdd bias_en 1k
Rlow vss low 1k
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Xbias bias_en ib_cp ib_pre vdd vss bias
Xpfd ref fb up upb dn dnb en vdd vss pfd
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp out vdd vss cp
Vm out vctrl 0
Xfilter vctrl vss filter
Xpresets ib_pre low low vctrl vc vdd vss presets
Xvtoi vc vbp vbn vdd vss ring_vtoi
.ends

* supplies
.options method=gear klu
Vdd vdd 0 pwl(0 0 @RAMP@ @VDD@)
Vss vss 0 0
Von on 0 pwl(0 0 @RAMP@ @VDD@)

* ref and fb, one phase offset a reference cycle; the detector is enabled once its flip-flops are cleared
Vref refs 0 pwl(@REF@)
Vfb fbs 0 pwl(@FB@)
Ven ens 0 pwl(0 0 @ENABLE@ 0 @ENABLE_END@ @VDD@)

* short steps around each detector edge, long steps between them
* A source with a corner every step forces the solver's time points, so every copy's pulse is resolved
* alike while the quiet part of each cycle costs few points.
Vgrid grid 0 pwl(@GRID@)
Rgrid grid 0 1k

* copies, each with its own trim code and its filter starting at mid-window
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
wrdata pump_mismatch.txt @VECTORS@
.endc
