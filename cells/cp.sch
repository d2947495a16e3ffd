v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump with dump-node feedback} -200 -420 0 0 0.4 0.4 {}
T {9 fins: held on, matches the leg switch drop} -100 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=Npb0 model=pmos_rvt l=20n nfin=9}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pbr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {9 fins: low-density reference diode leaves the legs headroom} 200 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 0 0 0 {name=Npb1 model=pmos_rvt l=20n nfin=9}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pa}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {9 fins: stacked diode for a longer channel} 500 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 0 0 0 {name=Npb2 model=pmos_rvt l=20n nfin=9}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {1 fin: static trim bit inverter} 800 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 0 0 0 {name=Npi0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=t0}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tb0}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {1 fin: static trim bit inverter} 1100 -90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 0 0 0 {name=Nni0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tb0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {10 fins: trim bit switch, scaled with its leg} 1400 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 0 0 0 {name=Npl0s model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=plr0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=tb0}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=ol0}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {10 fins: trim weight 1} -100 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 260 0 0 {name=Npl0a model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=ol0}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=pl0}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {10 fins: stacked leg weight 1} 200 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 260 0 0 {name=Npl0b model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=pl0}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=nd}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vdd}
T {1 fin: static trim bit inverter} 500 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 260 0 0 {name=Npi1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=tb1}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=vdd}
T {1 fin: static trim bit inverter} 800 170 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 260 0 0 {name=Nni1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=tb1}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=t1}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
T {20 fins: trim bit switch, scaled with its leg} 1100 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 260 0 0 {name=Npl1s model=pmos_rvt l=20n nfin=20}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=plr1}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=tb1}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=ol1}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
T {20 fins: trim weight 2} 1400 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 260 0 0 {name=Npl1a model=pmos_rvt l=20n nfin=20}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=ol1}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=pl1}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=vdd}
T {20 fins: stacked leg weight 2} -100 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 520 0 0 {name=Npl1b model=pmos_rvt l=20n nfin=20}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=pl1}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {1 fin: static trim bit inverter} 200 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 520 0 0 {name=Npi2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 320 550 0 0 {name=l55 lab=tb2}
C {lab_pin.sym} 320 520 0 0 {name=l56 lab=vdd}
T {1 fin: static trim bit inverter} 500 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 520 0 0 {name=Nni2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 490 0 0 {name=l57 lab=tb2}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l60 lab=vss}
T {40 fins: trim bit switch, scaled with its leg} 800 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 520 0 0 {name=Npl2s model=pmos_rvt l=20n nfin=40}
C {lab_pin.sym} 920 490 0 0 {name=l61 lab=plr2}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=tb2}
C {lab_pin.sym} 920 550 0 0 {name=l63 lab=ol2}
C {lab_pin.sym} 920 520 0 0 {name=l64 lab=vdd}
T {40 fins: trim weight 4} 1100 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 520 0 0 {name=Npl2a model=pmos_rvt l=20n nfin=40}
C {lab_pin.sym} 1220 490 0 0 {name=l65 lab=ol2}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1220 550 0 0 {name=l67 lab=pl2}
C {lab_pin.sym} 1220 520 0 0 {name=l68 lab=vdd}
T {40 fins: stacked leg weight 4} 1400 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 520 0 0 {name=Npl2b model=pmos_rvt l=20n nfin=40}
C {lab_pin.sym} 1520 490 0 0 {name=l69 lab=pl2}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 1520 550 0 0 {name=l71 lab=nd}
C {lab_pin.sym} 1520 520 0 0 {name=l72 lab=vdd}
T {1 fin: static trim bit inverter} -100 690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 780 0 0 {name=Npi3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=t3}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=tb3}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {1 fin: static trim bit inverter} 200 690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 780 0 0 {name=Nni3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 750 0 0 {name=l77 lab=tb3}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=t3}
C {lab_pin.sym} 320 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l80 lab=vss}
T {80 fins: trim bit switch, scaled with its leg} 500 690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 780 0 0 {name=Npl3s model=pmos_rvt l=20n nfin=80}
C {lab_pin.sym} 620 750 0 0 {name=l81 lab=plr3}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=tb3}
C {lab_pin.sym} 620 810 0 0 {name=l83 lab=ol3}
C {lab_pin.sym} 620 780 0 0 {name=l84 lab=vdd}
T {80 fins: trim weight 8} 800 690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 780 0 0 {name=Npl3a model=pmos_rvt l=20n nfin=80}
C {lab_pin.sym} 920 750 0 0 {name=l85 lab=ol3}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 920 810 0 0 {name=l87 lab=pl3}
C {lab_pin.sym} 920 780 0 0 {name=l88 lab=vdd}
T {80 fins: stacked leg weight 8} 1100 690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 780 0 0 {name=Npl3b model=pmos_rvt l=20n nfin=80}
C {lab_pin.sym} 1220 750 0 0 {name=l89 lab=pl3}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1220 810 0 0 {name=l91 lab=nd}
C {lab_pin.sym} 1220 780 0 0 {name=l92 lab=vdd}
T {32 fins lvt: pump reference diode, low Vgs leaves the legs headroom} 1400 690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 780 0 0 {name=Nnd1 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1520 750 0 0 {name=l93 lab=nd}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=nd}
C {lab_pin.sym} 1520 810 0 0 {name=l95 lab=nm}
C {lab_pin.sym} 1520 780 0 0 {name=l96 lab=vss}
T {32 fins: stacked diode} -100 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1040 0 0 {name=Nnd2 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=nm}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=nd}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {32 fins lvt: 1:1 copy of the reference diode} 200 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 1040 0 0 {name=Nnu1 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 1010 0 0 {name=l101 lab=sd}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 320 1070 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 320 1040 0 0 {name=l104 lab=vss}
T {32 fins: stacked for matching} 500 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1040 0 0 {name=Nnu2 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 1010 0 0 {name=l105 lab=sn}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=nd}
C {lab_pin.sym} 620 1070 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l108 lab=vss}
T {8 fins: passes 80 uA from vctrl down to 0.15 V} 800 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 1040 0 0 {name=Nnsw1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 1010 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 920 1070 0 0 {name=l111 lab=sd}
C {lab_pin.sym} 920 1040 0 0 {name=l112 lab=vss}
T {8 fins: draws the idle down current from dump, matches Nnsw1} 1100 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1040 0 0 {name=Nnsw2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 1010 0 0 {name=l113 lab=dump}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=dnb}
C {lab_pin.sym} 1220 1070 0 0 {name=l115 lab=sd}
C {lab_pin.sym} 1220 1040 0 0 {name=l116 lab=vss}
T {32 fins lvt: delivers 80 uA with 0.15 V headroom at ss} 1400 950 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 1040 0 0 {name=Npu1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1520 1010 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=vp}
C {lab_pin.sym} 1520 1070 0 0 {name=l119 lab=pu}
C {lab_pin.sym} 1520 1040 0 0 {name=l120 lab=vdd}
T {32 fins: stacked for matching} -100 1210 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1300 0 0 {name=Npu2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=pu}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=vp}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=su}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {24 fins: passes 80 uA into vctrl up to VDD - 0.15 V} 200 1210 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 1300 0 0 {name=Npsw1 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 320 1270 0 0 {name=l125 lab=su}
C {lab_pin.sym} 280 1300 0 0 {name=l126 lab=upb}
C {lab_pin.sym} 320 1330 0 0 {name=l127 lab=vctrl}
C {lab_pin.sym} 320 1300 0 0 {name=l128 lab=vdd}
T {24 fins: feeds the idle up current into dump, matches Npsw1} 500 1210 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1300 0 0 {name=Npsw2 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 620 1270 0 0 {name=l129 lab=su}
C {lab_pin.sym} 580 1300 0 0 {name=l130 lab=up}
C {lab_pin.sym} 620 1330 0 0 {name=l131 lab=dump}
C {lab_pin.sym} 620 1300 0 0 {name=l132 lab=vdd}
T {2 fins slvt: input works down to 0.15 V} 800 1470 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 1560 0 0 {name=Nna1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 1530 0 0 {name=l157 lab=a1}
C {lab_pin.sym} 880 1560 0 0 {name=l158 lab=dump}
C {lab_pin.sym} 920 1590 0 0 {name=l159 lab=tn}
C {lab_pin.sym} 920 1560 0 0 {name=l160 lab=vss}
T {2 fins slvt: input works down to 0.15 V} 1100 1470 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1560 0 0 {name=Nna2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 1530 0 0 {name=l161 lab=a2}
C {lab_pin.sym} 1180 1560 0 0 {name=l162 lab=vctrl}
C {lab_pin.sym} 1220 1590 0 0 {name=l163 lab=tn}
C {lab_pin.sym} 1220 1560 0 0 {name=l164 lab=vss}
T {4 fins lvt: tail near 8 uA at code 8} 1400 1470 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 1560 0 0 {name=Nna3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 1530 0 0 {name=l165 lab=tn}
C {lab_pin.sym} 1480 1560 0 0 {name=l166 lab=nd}
C {lab_pin.sym} 1520 1590 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1520 1560 0 0 {name=l168 lab=vss}
T {2 fins slvt: diode leaves the input pair headroom} -100 1730 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1820 0 0 {name=Npa1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1790 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=a1}
C {lab_pin.sym} 20 1850 0 0 {name=l171 lab=a1}
C {lab_pin.sym} 20 1820 0 0 {name=l172 lab=vdd}
T {2 fins slvt: diode leaves the input pair headroom} 200 1730 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 1820 0 0 {name=Npa2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 1790 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 280 1820 0 0 {name=l174 lab=a2}
C {lab_pin.sym} 320 1850 0 0 {name=l175 lab=a2}
C {lab_pin.sym} 320 1820 0 0 {name=l176 lab=vdd}
T {2 fins slvt: sources the dump-side current} 500 1730 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1820 0 0 {name=Npa3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 1790 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 580 1820 0 0 {name=l178 lab=a1}
C {lab_pin.sym} 620 1850 0 0 {name=l179 lab=vp}
C {lab_pin.sym} 620 1820 0 0 {name=l180 lab=vdd}
T {2 fins slvt: folds the vctrl-side current} 800 1730 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 1820 0 0 {name=Npa4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 1790 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 880 1820 0 0 {name=l182 lab=a2}
C {lab_pin.sym} 920 1850 0 0 {name=l183 lab=c1}
C {lab_pin.sym} 920 1820 0 0 {name=l184 lab=vdd}
T {2 fins slvt: fold diode} 1100 1730 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1820 0 0 {name=Nna4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 1790 0 0 {name=l185 lab=c1}
C {lab_pin.sym} 1180 1820 0 0 {name=l186 lab=c1}
C {lab_pin.sym} 1220 1850 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1220 1820 0 0 {name=l188 lab=vss}
T {2 fins slvt: sinks the vctrl-side current} 1400 1730 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 1820 0 0 {name=Nna5 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 1790 0 0 {name=l189 lab=vp}
C {lab_pin.sym} 1480 1820 0 0 {name=l190 lab=c1}
C {lab_pin.sym} 1520 1850 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1520 1820 0 0 {name=l192 lab=vss}
T {2 fins slvt: input works up to VDD - 0.15 V} -100 1990 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2080 0 0 {name=Npb3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2050 0 0 {name=l193 lab=tp}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=dump}
C {lab_pin.sym} 20 2110 0 0 {name=l195 lab=b1}
C {lab_pin.sym} 20 2080 0 0 {name=l196 lab=vdd}
T {2 fins slvt: input works up to VDD - 0.15 V} 200 1990 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 2080 0 0 {name=Npb4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 2050 0 0 {name=l197 lab=tp}
C {lab_pin.sym} 280 2080 0 0 {name=l198 lab=vctrl}
C {lab_pin.sym} 320 2110 0 0 {name=l199 lab=b2}
C {lab_pin.sym} 320 2080 0 0 {name=l200 lab=vdd}
T {4 fins: tail near 9 uA} 500 1990 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 2080 0 0 {name=Npb5 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 2050 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 580 2080 0 0 {name=l202 lab=ibias}
C {lab_pin.sym} 620 2110 0 0 {name=l203 lab=tp}
C {lab_pin.sym} 620 2080 0 0 {name=l204 lab=vdd}
T {2 fins slvt: diode leaves the input pair headroom} 800 1990 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 2080 0 0 {name=Nnb1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 2050 0 0 {name=l205 lab=b1}
C {lab_pin.sym} 880 2080 0 0 {name=l206 lab=b1}
C {lab_pin.sym} 920 2110 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 2080 0 0 {name=l208 lab=vss}
T {2 fins slvt: diode leaves the input pair headroom} 1100 1990 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 2080 0 0 {name=Nnb2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 2050 0 0 {name=l209 lab=b2}
C {lab_pin.sym} 1180 2080 0 0 {name=l210 lab=b2}
C {lab_pin.sym} 1220 2110 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1220 2080 0 0 {name=l212 lab=vss}
T {2 fins slvt: sinks the dump-side current} 1400 1990 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 2080 0 0 {name=Nnb3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 2050 0 0 {name=l213 lab=vp}
C {lab_pin.sym} 1480 2080 0 0 {name=l214 lab=b1}
C {lab_pin.sym} 1520 2110 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 2080 0 0 {name=l216 lab=vss}
T {2 fins slvt: folds the vctrl-side current} -100 2250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2340 0 0 {name=Nnb4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2310 0 0 {name=l217 lab=c2}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=b2}
C {lab_pin.sym} 20 2370 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l220 lab=vss}
T {2 fins slvt: fold diode} 200 2250 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 2340 0 0 {name=Npb6 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 2310 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 280 2340 0 0 {name=l222 lab=c2}
C {lab_pin.sym} 320 2370 0 0 {name=l223 lab=c2}
C {lab_pin.sym} 320 2340 0 0 {name=l224 lab=vdd}
T {2 fins slvt: sources the vctrl-side current} 500 2250 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 2340 0 0 {name=Npb7 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 2310 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 580 2340 0 0 {name=l226 lab=c2}
C {lab_pin.sym} 620 2370 0 0 {name=l227 lab=vp}
C {lab_pin.sym} 620 2340 0 0 {name=l228 lab=vdd}
C {capa.sym} 0 2800 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l229 lab=pa}
C {lab_pin.sym} 0 2830 0 0 {name=l230 lab=vss}
C {capa.sym} 160 2800 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 160 2770 0 0 {name=l231 lab=pb}
C {lab_pin.sym} 160 2830 0 0 {name=l232 lab=vss}
C {capa.sym} 320 2800 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 320 2770 0 0 {name=l233 lab=nd}
C {lab_pin.sym} 320 2830 0 0 {name=l234 lab=vss}
C {capa.sym} 480 2800 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 480 2770 0 0 {name=l235 lab=nm}
C {lab_pin.sym} 480 2830 0 0 {name=l236 lab=vss}
C {capa.sym} 640 2800 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 640 2770 0 0 {name=l237 lab=sd}
C {lab_pin.sym} 640 2830 0 0 {name=l238 lab=vss}
C {capa.sym} 800 2800 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l239 lab=sn}
C {lab_pin.sym} 800 2830 0 0 {name=l240 lab=vss}
C {capa.sym} 960 2800 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 960 2770 0 0 {name=l241 lab=pu}
C {lab_pin.sym} 960 2830 0 0 {name=l242 lab=vss}
C {capa.sym} 1120 2800 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 2770 0 0 {name=l243 lab=su}
C {lab_pin.sym} 1120 2830 0 0 {name=l244 lab=vss}
C {capa.sym} 0 3060 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} 0 3030 0 0 {name=l249 lab=dump}
C {lab_pin.sym} 0 3090 0 0 {name=l250 lab=vss}
C {capa.sym} 480 3060 0 0 {name=Cw14 value=\{cwire\} m=1}
C {lab_pin.sym} 480 3030 0 0 {name=l255 lab=a1}
C {lab_pin.sym} 480 3090 0 0 {name=l256 lab=vss}
C {capa.sym} 640 3060 0 0 {name=Cw15 value=\{cwire\} m=1}
C {lab_pin.sym} 640 3030 0 0 {name=l257 lab=a2}
C {lab_pin.sym} 640 3090 0 0 {name=l258 lab=vss}
C {capa.sym} 800 3060 0 0 {name=Cw16 value=\{cwire\} m=1}
C {lab_pin.sym} 800 3030 0 0 {name=l259 lab=c1}
C {lab_pin.sym} 800 3090 0 0 {name=l260 lab=vss}
C {capa.sym} 960 3060 0 0 {name=Cw17 value=\{cwire\} m=1}
C {lab_pin.sym} 960 3030 0 0 {name=l261 lab=tn}
C {lab_pin.sym} 960 3090 0 0 {name=l262 lab=vss}
C {capa.sym} 1120 3060 0 0 {name=Cw18 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 3030 0 0 {name=l263 lab=b1}
C {lab_pin.sym} 1120 3090 0 0 {name=l264 lab=vss}
C {capa.sym} 1280 3060 0 0 {name=Cw19 value=\{cwire\} m=1}
C {lab_pin.sym} 1280 3030 0 0 {name=l265 lab=b2}
C {lab_pin.sym} 1280 3090 0 0 {name=l266 lab=vss}
C {capa.sym} 1440 3060 0 0 {name=Cw20 value=\{cwire\} m=1}
C {lab_pin.sym} 1440 3030 0 0 {name=l267 lab=c2}
C {lab_pin.sym} 1440 3090 0 0 {name=l268 lab=vss}
C {capa.sym} 0 3320 0 0 {name=Cw21 value=\{cwire\} m=1}
C {lab_pin.sym} 0 3290 0 0 {name=l269 lab=tp}
C {lab_pin.sym} 0 3350 0 0 {name=l270 lab=vss}
C {capa.sym} 160 3320 0 0 {name=Cw22 value=\{cwire\} m=1}
C {lab_pin.sym} 160 3290 0 0 {name=l271 lab=vp}
C {lab_pin.sym} 160 3350 0 0 {name=l272 lab=vss}
C {capa.sym} 320 3320 0 0 {name=Cw23 value=\{cwire\} m=1}
C {lab_pin.sym} 320 3290 0 0 {name=l273 lab=vctrl}
C {lab_pin.sym} 320 3350 0 0 {name=l274 lab=vss}
C {capa.sym} 480 3320 0 0 {name=Cw24 value=\{cwire\} m=1}
C {lab_pin.sym} 480 3290 0 0 {name=l275 lab=pl0}
C {lab_pin.sym} 480 3350 0 0 {name=l276 lab=vss}
C {capa.sym} 640 3320 0 0 {name=Cw25 value=\{cwire\} m=1}
C {lab_pin.sym} 640 3290 0 0 {name=l277 lab=pl1}
C {lab_pin.sym} 640 3350 0 0 {name=l278 lab=vss}
C {capa.sym} 800 3320 0 0 {name=Cw26 value=\{cwire\} m=1}
C {lab_pin.sym} 800 3290 0 0 {name=l279 lab=pl2}
C {lab_pin.sym} 800 3350 0 0 {name=l280 lab=vss}
C {capa.sym} 960 3320 0 0 {name=Cw27 value=\{cwire\} m=1}
C {lab_pin.sym} 960 3290 0 0 {name=l281 lab=pl3}
C {lab_pin.sym} 960 3350 0 0 {name=l282 lab=vss}
C {capa.sym} 1120 3320 0 0 {name=Cw28 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 3290 0 0 {name=l283 lab=ol0}
C {lab_pin.sym} 1120 3350 0 0 {name=l284 lab=vss}
C {capa.sym} 1280 3320 0 0 {name=Cw29 value=\{cwire\} m=1}
C {lab_pin.sym} 1280 3290 0 0 {name=l285 lab=ol1}
C {lab_pin.sym} 1280 3350 0 0 {name=l286 lab=vss}
C {capa.sym} 1440 3320 0 0 {name=Cw30 value=\{cwire\} m=1}
C {lab_pin.sym} 1440 3290 0 0 {name=l287 lab=ol2}
C {lab_pin.sym} 1440 3350 0 0 {name=l288 lab=vss}
C {capa.sym} 0 3580 0 0 {name=Cw31 value=\{cwire\} m=1}
C {lab_pin.sym} 0 3550 0 0 {name=l289 lab=ol3}
C {lab_pin.sym} 0 3610 0 0 {name=l290 lab=vss}
C {capa.sym} 160 3580 0 0 {name=Cw32 value=\{cwire\} m=1}
C {lab_pin.sym} 160 3550 0 0 {name=l291 lab=tb0}
C {lab_pin.sym} 160 3610 0 0 {name=l292 lab=vss}
C {capa.sym} 320 3580 0 0 {name=Cw33 value=\{cwire\} m=1}
C {lab_pin.sym} 320 3550 0 0 {name=l293 lab=tb1}
C {lab_pin.sym} 320 3610 0 0 {name=l294 lab=vss}
C {capa.sym} 480 3580 0 0 {name=Cw34 value=\{cwire\} m=1}
C {lab_pin.sym} 480 3550 0 0 {name=l295 lab=tb2}
C {lab_pin.sym} 480 3610 0 0 {name=l296 lab=vss}
C {capa.sym} 640 3580 0 0 {name=Cw35 value=\{cwire\} m=1}
C {lab_pin.sym} 640 3550 0 0 {name=l297 lab=tb3}
C {lab_pin.sym} 640 3610 0 0 {name=l298 lab=vss}
C {capa.sym} 800 3580 0 0 {name=Cc value=\{1p*cap_scale\} m=1}
T {1 pF: dominant pole of the dump loop} 760 3500 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3550 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 800 3610 0 0 {name=l300 lab=vpz}
C {res.sym} 800 3800 0 0 {name=Rz value=\{15k*res_scale\} m=1}
T {15k: zero near 10 MHz under the crossover, because dump integrates as vp does} 760 3720 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3770 0 0 {name=l323 lab=vpz}
C {lab_pin.sym} 800 3830 0 0 {name=l324 lab=vp}
C {capa.sym} 1120 3580 0 0 {name=Cp value=\{0.1p*cap_scale\} m=1}
T {0.1 pF: slows the step through Rz, so a 250 ps one-sided pulse moves the up current 4% at most} 1080 3500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 3550 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1120 3610 0 0 {name=l328 lab=vp}
C {capa.sym} 960 3580 0 0 {name=Cdump value=\{2p*cap_scale\} m=1}
T {2 pF: puts the loop crossover between the zero and the pole of Rz and Cp at every code} 920 3500 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 3550 0 0 {name=l321 lab=dump}
C {lab_pin.sym} 960 3610 0 0 {name=l322 lab=vss}
T {wire load on every driven net} -200 -380 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=up}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=upb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=dn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=t0}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=t1}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=t2}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=t3}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vctrl}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {res.sym} 0 4000 0 0 {name=Rpb value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 0 4030 0 0 {name=l302 lab=pbr}
T {5k: 50 mV at I_b, degenerates the reference diode} -40 3930 0 0 0.15 0.15 {}
C {res.sym} 300 4000 0 0 {name=Rpl0 value=\{4.5k*res_scale\} m=1}
C {lab_pin.sym} 300 3970 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 300 4030 0 0 {name=l304 lab=plr0}
T {4.5k: leg weight 1, the diode's 50 mV} 260 3930 0 0 0.15 0.15 {}
C {res.sym} 600 4000 0 0 {name=Rpl1 value=\{2.25k*res_scale\} m=1}
C {lab_pin.sym} 600 3970 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 600 4030 0 0 {name=l306 lab=plr1}
T {2.25k: leg weight 2, the diode's 50 mV} 560 3930 0 0 0.15 0.15 {}
C {res.sym} 900 4000 0 0 {name=Rpl2 value=\{1.125k*res_scale\} m=1}
C {lab_pin.sym} 900 3970 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 900 4030 0 0 {name=l308 lab=plr2}
T {1.125k: leg weight 4, the diode's 50 mV} 860 3930 0 0 0.15 0.15 {}
C {res.sym} 1200 4000 0 0 {name=Rpl3 value=\{562.5*res_scale\} m=1}
C {lab_pin.sym} 1200 3970 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1200 4030 0 0 {name=l310 lab=plr3}
T {562.5: leg weight 8, the diode's 50 mV} 1160 3930 0 0 0.15 0.15 {}
C {capa.sym} 0 4400 0 0 {name=Cw36 value=\{cwire\} m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l311 lab=pbr}
C {lab_pin.sym} 0 4430 0 0 {name=l312 lab=vss}
C {capa.sym} 160 4400 0 0 {name=Cw37 value=\{cwire\} m=1}
C {lab_pin.sym} 160 4370 0 0 {name=l313 lab=plr0}
C {lab_pin.sym} 160 4430 0 0 {name=l314 lab=vss}
C {capa.sym} 320 4400 0 0 {name=Cw38 value=\{cwire\} m=1}
C {lab_pin.sym} 320 4370 0 0 {name=l315 lab=plr1}
C {lab_pin.sym} 320 4430 0 0 {name=l316 lab=vss}
C {capa.sym} 480 4400 0 0 {name=Cw39 value=\{cwire\} m=1}
C {lab_pin.sym} 480 4370 0 0 {name=l317 lab=plr2}
C {lab_pin.sym} 480 4430 0 0 {name=l318 lab=vss}
C {capa.sym} 640 4400 0 0 {name=Cw40 value=\{cwire\} m=1}
C {lab_pin.sym} 640 4370 0 0 {name=l319 lab=plr3}
C {lab_pin.sym} 640 4430 0 0 {name=l320 lab=vss}
C {capa.sym} 800 4400 0 0 {name=Cw41 value=\{cwire\} m=1}
C {lab_pin.sym} 800 4370 0 0 {name=l325 lab=vpz}
C {lab_pin.sym} 800 4430 0 0 {name=l326 lab=vss}
