* Pump currents by trim code over the control window

* One pump with down held on, fed by its own bias cell. Held on alone, the up current runs away, because
* between pulses the pump's amplifier sets it equal to the down current on the dump node, and only
* there. The output sits on the stepped control node through an ammeter, and the presets stay on that
* node in loop mode with the ring's V-to-I as their load, as in the IP.

* Step the control and the trim code in one transient from zero, because the operating point of the
* pump's amplifier loop does not converge at ff, so a DC sweep fails there.
.options rshunt=1e11 method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctrl vx vss pwl(@CONTROL@)

* short steps after each code change
* A source with a corner at each forced point sets the solver's time points, because the run at ff lost its
* step 0.5 ns after the change from code 1 to 2 at a 100 ps maximum step.
Vgrid grid 0 pwl(@GRID@)
Rgrid grid 0 1k

* bias on, presets in loop mode
Ven en_src vss {vdd}
Ren en_src en 1k
Vsel sel_src vss 0
Rsel sel_src sel 1k

* trim bits through 1 kOhm
Vt0 t0_src vss pwl(@TRIM0@)
Vt1 t1_src vss pwl(@TRIM1@)
Vt2 t2_src vss pwl(@TRIM2@)
Vt3 t3_src vss pwl(@TRIM3@)
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k

* down held on
Vhigh high_src vss {vdd}
Vlow low_src vss 0
Rupb low_src upb 1k
Rupbb high_src upbb 1k
Rdnb high_src dnb 1k
Rdnbb low_src dnbb 1k

* pump
Xbiasb en ib_cpb ib_preb vdd vss bias
Vmetb vx vcb 0
Xcpb upb upbb dnb dnbb t0 t1 t2 t3 ib_cpb vcb vdd vss cp
Xpreb ib_preb sel sel vcb vcrb vdd vss presets
Xvtoib vcrb vbpb vbnb vdd vss ring_vtoi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata pump.txt v(vx) i(vmetb)
.endc
