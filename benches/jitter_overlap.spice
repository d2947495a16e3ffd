* Detector reset overlap at lock

* Reference and feedback rise together through 1 kOhm with 15 ps edges, so both pump switches conduct
* for the reset overlap alone. The first pair of edges sets the detector's state and the second is
* measured. The pump drives the filter, with the presets in loop mode and the ring's V-to-I on vc. The
* operating point falls back to a 10 ns transient (optran) where Newton iteration finds none, as at ff.
.options method=trap rshunt=1e11
Vdd vdd 0 {vdd}
Vss vss 0 0

* edges
Vref ref_src vss PULSE(0 {vdd} @EDGE@ 15p 15p @HIGH@ @PERIOD@)
Rref ref_src ref 1k
Vfb fb_src vss PULSE(0 {vdd} @EDGE@ 15p 15p @HIGH@ @PERIOD@)
Rfb fb_src fb 1k

* bias on, detector enabled, presets in loop mode, trim at the lock code
Ven en_src vss {vdd}
Ren en_src en 1k
Vsel sel_src vss 0
Rsel sel_src sel 1k
Vt0 t0_src vss @T0@
Vt1 t1_src vss @T1@
Vt2 t2_src vss @T2@
Vt3 t3_src vss @T3@
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k

* detector, pump, filter, presets and V-to-I as in the IP
Xbias en ib_cp ib_pre vdd vss bias
Xpfd ref fb up upb dn dnb en vdd vss pfd
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd vss cp
Xfilter vctrl vss filter
Xpresets ib_pre sel sel vctrl vc vdd vss presets
Xvtoi vc vbp vbn vdd vss ring_vtoi

* filter charged to the lock voltage
.ic v(vctrl)=@VLOCK@ v(xfilter.vz)=@VLOCK@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 10p 10n 0
tran 1p @STOP@ 0 1p
wrdata @DATA@ v(up) v(dn) v(vctrl)
.endc
