v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -200 -420 0 0 0.4 0.4 {}
T {2 fins: precharges the arming node in half a cycle} -100 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=Npu1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=xau}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: stacked with the clock pull-up} 200 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 0 0 0 {name=Npu2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=xau}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=xu}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {4 fins: clears the arming node within a gate delay} 500 -90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 0 0 0 {name=Nnu1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=xu}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {5 fins: overpowers the stacked keeper within a gate delay} 800 -90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 0 0 0 {name=Npu3 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=upi}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {3 fins: clock edge sets the output} 1100 -90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 0 0 0 {name=Nnu2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=upi}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=mu}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {3 fins: stacked with the clock device} 1400 -90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 0 0 0 {name=Nnu3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=mu}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=xu}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {1 fin: weak keeper, stacked} -100 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 260 0 0 {name=Npu4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=up}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=kpu}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {1 fin: weak keeper, stacked} 200 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 260 0 0 {name=Npu5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=kpu}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=up}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=upi}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vdd}
T {1 fin: weak keeper, stacked} 500 170 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 260 0 0 {name=Nnu4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=upi}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=up}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=knu}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=vss}
T {1 fin: weak keeper, stacked} 800 170 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 260 0 0 {name=Nnu5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=knu}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=up}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
T {4 fins: drives the pump steering gates} 1100 170 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 260 0 0 {name=Npu6 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=upi}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=up}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
T {4 fins: drives the pump steering gates} 1400 170 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 260 0 0 {name=Nnu6 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=up}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=upi}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=vss}
T {2 fins: pass gate, slow enough to balance the switching charge} -100 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 520 0 0 {name=Npu7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=upi}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=upb}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {2 fins: pass gate, slow enough to balance the switching charge} 200 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 520 0 0 {name=Nnu7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 490 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 320 550 0 0 {name=l55 lab=upi}
C {lab_pin.sym} 320 520 0 0 {name=l56 lab=vss}
T {2 fins: precharges the arming node in half a cycle} 500 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 520 0 0 {name=Npd1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=xad}
C {lab_pin.sym} 620 520 0 0 {name=l60 lab=vdd}
T {2 fins: stacked with the clock pull-up} 800 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 520 0 0 {name=Npd2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 490 0 0 {name=l61 lab=xad}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 920 550 0 0 {name=l63 lab=xd}
C {lab_pin.sym} 920 520 0 0 {name=l64 lab=vdd}
T {4 fins: clears the arming node within a gate delay} 1100 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 520 0 0 {name=Nnd1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 490 0 0 {name=l65 lab=xd}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1220 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l68 lab=vss}
T {5 fins: overpowers the stacked keeper within a gate delay} 1400 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 520 0 0 {name=Npd3 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1520 490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=xd}
C {lab_pin.sym} 1520 550 0 0 {name=l71 lab=dni}
C {lab_pin.sym} 1520 520 0 0 {name=l72 lab=vdd}
T {3 fins: clock edge sets the output} -100 690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 780 0 0 {name=Nnd2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=dni}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=md}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {3 fins: stacked with the clock device} 200 690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 780 0 0 {name=Nnd3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 320 750 0 0 {name=l77 lab=md}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=xd}
C {lab_pin.sym} 320 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l80 lab=vss}
T {1 fin: weak keeper, stacked} 500 690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 780 0 0 {name=Npd4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 750 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 620 810 0 0 {name=l83 lab=kpd}
C {lab_pin.sym} 620 780 0 0 {name=l84 lab=vdd}
T {1 fin: weak keeper, stacked} 800 690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 780 0 0 {name=Npd5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 750 0 0 {name=l85 lab=kpd}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 920 810 0 0 {name=l87 lab=dni}
C {lab_pin.sym} 920 780 0 0 {name=l88 lab=vdd}
T {1 fin: weak keeper, stacked} 1100 690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 780 0 0 {name=Nnd4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 750 0 0 {name=l89 lab=dni}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1220 810 0 0 {name=l91 lab=knd}
C {lab_pin.sym} 1220 780 0 0 {name=l92 lab=vss}
T {1 fin: weak keeper, stacked} 1400 690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 780 0 0 {name=Nnd5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 750 0 0 {name=l93 lab=knd}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 1520 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 780 0 0 {name=l96 lab=vss}
T {4 fins: drives the pump steering gates} -100 950 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1040 0 0 {name=Npd6 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=dni}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {4 fins: drives the pump steering gates} 200 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 1040 0 0 {name=Nnd6 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 1010 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=dni}
C {lab_pin.sym} 320 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l104 lab=vss}
T {4 fins: pass gate aligns the inverted output} 500 950 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1040 0 0 {name=Npd7 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 1010 0 0 {name=l105 lab=dni}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 1070 0 0 {name=l107 lab=dnb}
C {lab_pin.sym} 620 1040 0 0 {name=l108 lab=vdd}
T {4 fins: pass gate aligns the inverted output} 800 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 1040 0 0 {name=Nnd7 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 1010 0 0 {name=l109 lab=dnb}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 920 1070 0 0 {name=l111 lab=dni}
C {lab_pin.sym} 920 1040 0 0 {name=l112 lab=vss}
T {2 fins: reset NAND} 1100 950 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1040 0 0 {name=Npr1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1010 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=up}
C {lab_pin.sym} 1220 1070 0 0 {name=l115 lab=ra}
C {lab_pin.sym} 1220 1040 0 0 {name=l116 lab=vdd}
T {2 fins: reset NAND} 1400 950 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 1040 0 0 {name=Npr2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1010 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 1520 1070 0 0 {name=l119 lab=ra}
C {lab_pin.sym} 1520 1040 0 0 {name=l120 lab=vdd}
T {3 fins: reset NAND, fires once the switch gates have swung} -100 1210 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1300 0 0 {name=Nnr1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=ra}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=up}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=rm}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {3 fins: reset NAND, fires once the switch gates have swung} 200 1210 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 1300 0 0 {name=Nnr2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 320 1270 0 0 {name=l125 lab=rm}
C {lab_pin.sym} 280 1300 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 320 1330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l128 lab=vss}
T {4 fins: raises the reset with no added delay} 500 1210 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1300 0 0 {name=Npr3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 1270 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l130 lab=ra}
C {lab_pin.sym} 620 1330 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 620 1300 0 0 {name=l132 lab=vdd}
T {1 fin: holds the reset while disabled} 800 1210 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 1300 0 0 {name=Npr4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 1270 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l134 lab=en}
C {lab_pin.sym} 920 1330 0 0 {name=l135 lab=rst}
C {lab_pin.sym} 920 1300 0 0 {name=l136 lab=vdd}
T {2 fins: enable gate, its nmos stack releases the reset} 1100 1210 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1300 0 0 {name=Nnr3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1270 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 1180 1300 0 0 {name=l138 lab=ra}
C {lab_pin.sym} 1220 1330 0 0 {name=l139 lab=rn}
C {lab_pin.sym} 1220 1300 0 0 {name=l140 lab=vss}
T {2 fins: enable gate, its nmos stack releases the reset} 1400 1210 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 1300 0 0 {name=Nnr4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1270 0 0 {name=l141 lab=rn}
C {lab_pin.sym} 1480 1300 0 0 {name=l142 lab=en}
C {lab_pin.sym} 1520 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l144 lab=vss}
C {capa.sym} 0 1760 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l145 lab=xau}
C {lab_pin.sym} 0 1790 0 0 {name=l146 lab=vss}
C {capa.sym} 160 1760 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1730 0 0 {name=l147 lab=xu}
C {lab_pin.sym} 160 1790 0 0 {name=l148 lab=vss}
C {capa.sym} 320 1760 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 320 1730 0 0 {name=l149 lab=upi}
C {lab_pin.sym} 320 1790 0 0 {name=l150 lab=vss}
C {capa.sym} 480 1760 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1730 0 0 {name=l151 lab=mu}
C {lab_pin.sym} 480 1790 0 0 {name=l152 lab=vss}
C {capa.sym} 640 1760 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 640 1730 0 0 {name=l153 lab=kpu}
C {lab_pin.sym} 640 1790 0 0 {name=l154 lab=vss}
C {capa.sym} 800 1760 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 800 1730 0 0 {name=l155 lab=knu}
C {lab_pin.sym} 800 1790 0 0 {name=l156 lab=vss}
C {capa.sym} 960 1760 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 960 1730 0 0 {name=l157 lab=up}
C {lab_pin.sym} 960 1790 0 0 {name=l158 lab=vss}
C {capa.sym} 1120 1760 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 1730 0 0 {name=l159 lab=upb}
C {lab_pin.sym} 1120 1790 0 0 {name=l160 lab=vss}
C {capa.sym} 1280 1760 0 0 {name=Cw9 value=\{cwire\} m=1}
C {lab_pin.sym} 1280 1730 0 0 {name=l161 lab=xad}
C {lab_pin.sym} 1280 1790 0 0 {name=l162 lab=vss}
C {capa.sym} 1440 1760 0 0 {name=Cw10 value=\{cwire\} m=1}
C {lab_pin.sym} 1440 1730 0 0 {name=l163 lab=xd}
C {lab_pin.sym} 1440 1790 0 0 {name=l164 lab=vss}
C {capa.sym} 0 2020 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1990 0 0 {name=l165 lab=dni}
C {lab_pin.sym} 0 2050 0 0 {name=l166 lab=vss}
C {capa.sym} 160 2020 0 0 {name=Cw12 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1990 0 0 {name=l167 lab=md}
C {lab_pin.sym} 160 2050 0 0 {name=l168 lab=vss}
C {capa.sym} 320 2020 0 0 {name=Cw13 value=\{cwire\} m=1}
C {lab_pin.sym} 320 1990 0 0 {name=l169 lab=kpd}
C {lab_pin.sym} 320 2050 0 0 {name=l170 lab=vss}
C {capa.sym} 480 2020 0 0 {name=Cw14 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1990 0 0 {name=l171 lab=knd}
C {lab_pin.sym} 480 2050 0 0 {name=l172 lab=vss}
C {capa.sym} 640 2020 0 0 {name=Cw15 value=\{cwire\} m=1}
C {lab_pin.sym} 640 1990 0 0 {name=l173 lab=dn}
C {lab_pin.sym} 640 2050 0 0 {name=l174 lab=vss}
C {capa.sym} 800 2020 0 0 {name=Cw16 value=\{cwire\} m=1}
C {lab_pin.sym} 800 1990 0 0 {name=l175 lab=dnb}
C {lab_pin.sym} 800 2050 0 0 {name=l176 lab=vss}
C {capa.sym} 960 2020 0 0 {name=Cw17 value=\{cwire\} m=1}
C {lab_pin.sym} 960 1990 0 0 {name=l177 lab=ra}
C {lab_pin.sym} 960 2050 0 0 {name=l178 lab=vss}
C {capa.sym} 1120 2020 0 0 {name=Cw18 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 1990 0 0 {name=l179 lab=rm}
C {lab_pin.sym} 1120 2050 0 0 {name=l180 lab=vss}
C {capa.sym} 1280 2020 0 0 {name=Cw19 value=\{cwire\} m=1}
C {lab_pin.sym} 1280 1990 0 0 {name=l181 lab=rn}
C {lab_pin.sym} 1280 2050 0 0 {name=l182 lab=vss}
C {capa.sym} 1440 2020 0 0 {name=Cw20 value=\{cwire\} m=1}
C {lab_pin.sym} 1440 1990 0 0 {name=l183 lab=rst}
C {lab_pin.sym} 1440 2050 0 0 {name=l184 lab=vss}
T {wire load on every driven net} -200 -380 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=up}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=upb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=dn}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
