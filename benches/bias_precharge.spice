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
Rfilta vctrla fza {5k*res_scale}
Cfza fza vss {17p*cap_scale}
Cfpa vctrla vss {0.57p*cap_scale}
Nvia via vca vsa vss nmos_lvt l=20n nfin=4
Rvia vsa vss {2k*res_scale}
Npvia via via vdd vdd pmos_lvt l=20n nfin=4
.ic v(vctrla)=0 v(fza)=0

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
Rfiltb vctrlb fzb {5k*res_scale}
Cfzb fzb vss {17p*cap_scale}
Cfpb vctrlb vss {0.57p*cap_scale}
Nvib vib vcb vsb vss nmos_lvt l=20n nfin=4
Rvib vsb vss {2k*res_scale}
Npvib vib vib vdd vdd pmos_lvt l=20n nfin=4
.ic v(vctrlb)={vdd} v(fzb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p @STOP@ 0 1n
wrdata precharge.txt v(sel1a) v(sel0b) v(vctrla) v(vctrlb)
.endc
