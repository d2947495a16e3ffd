* Preset levels and bias current over the four select codes

* supplies
* Every node is shunted with 100 GOhm, because with en low the stacks' internal nodes sit at picoamperes
* and the operating point does not converge without it (3.5 pA at mid-rail, far below the leakage measured).
Vdd vdd 0 {vdd}
Vss vss 0 0
.options rshunt=1e11

* en and selects through 1 kOhm and an rvt inverter, so each source carries the complement
Ven en_src vss dc 0
Ren en_src en_in 1k
Nenp en en_in vdd vdd pmos_rvt l=20n nfin=2
Nenn en en_in vss vss nmos_rvt l=20n nfin=2
Vsel0 sel0_src vss dc 0
Rsel0 sel0_src sel0_in 1k
Nsel0p sel0 sel0_in vdd vdd pmos_rvt l=20n nfin=2
Nsel0n sel0 sel0_in vss vss nmos_rvt l=20n nfin=2
Vsel1 sel1_src vss dc 0
Rsel1 sel1_src sel1_in 1k
Nsel1p sel1 sel1_in vdd vdd pmos_rvt l=20n nfin=2
Nsel1n sel1 sel1_in vss vss nmos_rvt l=20n nfin=2

* bias, with a replica of the pump's diode load metered on ib_cp
Xbias en ib_cp ib_pre vdd vss bias
Npla dl dl pl vdd pmos_slvt l=20n nfin=4
Nplb pl dl vdd vdd pmos_slvt l=20n nfin=4
Vmeter dl ib_cp 0

* presets
Xpre ib_pre sel0 sel1 vctrl vc vdd vss presets

* loop filter
Xfilter vctrl vss filter

* the ring's V-to-I stage as the load on vc
Xvtoi vc vbp vbn vdd vss ring_vtoi

* sweep the complements with sel0 inner and sel1 outer, so the rows run 11, 10, 01, 00
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsel0 0 @VDD@ @VDD@ Vsel1 0 @VDD@ @VDD@
wrdata levels.txt v(sel0) v(sel1) v(vc) v(vctrl) i(Vmeter)
.endc
