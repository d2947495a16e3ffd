* Precharge of vctrl to V_mid from either rail after a preset is selected

* supplies
* Every node is shunted with 100 GOhm, because with en low the stacks' internal nodes sit at picoamperes
* and the operating point does not converge without it (3.5 pA at mid-rail, far below the leakage measured).
Vdd vdd 0 {vdd}
Vss vss 0 0
.options rshunt=1e11

* Gear is used here, because trap rings and stalls when the precharge switch dumps C2 onto V_mid.
.options method=gear

* bias on, feeding copy a from ib_cp and copy b from ib_pre
Ven en_src vss dc 0
Ren en_src en_in 1k
Nenp en en_in vdd vdd pmos_rvt l=20n nfin=2
Nenn en en_in vss vss nmos_rvt l=20n nfin=2
Xbias en ib_a ib_b vdd vss bias

* copy a goes from code 00 to 10, starting at ground
Vsel0a sel0a_src vss dc {vdd}
Rsel0a sel0a_src sel0a_in 1k
Nsel0ap sel0a sel0a_in vdd vdd pmos_rvt l=20n nfin=2
Nsel0an sel0a sel0a_in vss vss nmos_rvt l=20n nfin=2
Vsel1a sel1a_src vss pulse({vdd} 0 1n 20p 20p 1 2)
Rsel1a sel1a_src sel1a_in 1k
Nsel1ap sel1a sel1a_in vdd vdd pmos_rvt l=20n nfin=2
Nsel1an sel1a sel1a_in vss vss nmos_rvt l=20n nfin=2
Xprea ib_a sel0a sel1a vctrla vca vdd vss presets
Xfiltera vctrla vss filter
Xvtoia vca vbpa vbna vdd vss ring_vtoi
.ic v(vctrla)=0 v(xfiltera.vz)=0

* copy b goes from code 00 to 01, starting at VDD
Vsel0b sel0b_src vss pulse({vdd} 0 1n 20p 20p 1 2)
Rsel0b sel0b_src sel0b_in 1k
Nsel0bp sel0b sel0b_in vdd vdd pmos_rvt l=20n nfin=2
Nsel0bn sel0b sel0b_in vss vss nmos_rvt l=20n nfin=2
Vsel1b sel1b_src vss dc {vdd}
Rsel1b sel1b_src sel1b_in 1k
Nsel1bp sel1b sel1b_in vdd vdd pmos_rvt l=20n nfin=2
Nsel1bn sel1b sel1b_in vss vss nmos_rvt l=20n nfin=2
Xpreb ib_b sel0b sel1b vctrlb vcb vdd vss presets
Xfilterb vctrlb vss filter
Xvtoib vcb vbpb vbnb vdd vss ring_vtoi
.ic v(vctrlb)={vdd} v(xfilterb.vz)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p @STOP@ 0 1n
wrdata precharge.txt v(sel1a) v(sel0b) v(vctrla) v(vctrlb)
.endc
