v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 divider cell} -200 -420 0 0 0.4 0.4 {}
T {TSPC 2/3 cell: A' = NOR(A, B.modin.p), B' = A, modout' = modin.A} -200 -470 0 0 0.2 0.2 {}
T {3 fins: clock gate next to xa, so no charge sharing onto xa} -60 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NPa1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a2}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: 3-high pull-up of the self loop} 240 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 0 0 0 {name=NPa2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {2 fins: one of three parallel legs} 540 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 0 0 0 {name=NPa3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {2 fins: one of three parallel legs} 840 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 0 0 0 {name=NPa4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=a2}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=modin}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {2 fins: static leg, on when p is low} 1140 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 0 0 0 {name=NPa5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=p}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {2 fins: self-loop pull-down, the fast path} 1440 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 0 0 0 {name=NNa1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=xa}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=a}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {2 fins: B at the foot, so its edge does not kick xa} -60 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 300 0 0 {name=NNa2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=a4}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=b}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {2 fins: swallow stack, one period to act} 240 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 300 0 0 {name=NNa3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=a3}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=a4}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=modin}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
T {2 fins: static gate next to xa} 540 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 300 0 0 {name=NNa4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=a3}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=p}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {2 fins: precharge of ya} 840 190 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 300 0 0 {name=NPa6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 330 0 0 {name=l38 lab=ya}
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vdd}
T {2 fins: ya must fall before A switches (hold race)} 1140 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 300 0 0 {name=NNa5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=ya}
C {lab_pin.sym} 1220 330 0 0 {name=l42 lab=a5}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=xa}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vss}
T {2 fins: evaluate foot} 1440 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 300 0 0 {name=NNa6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=a5}
C {lab_pin.sym} 1520 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {3 fins: A drives its own stage 1 and the fout inverter} -60 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 600 0 0 {name=NPa7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=a}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=ya}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {3 fins: output stack} 240 490 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 600 0 0 {name=NNa7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=a}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=a6}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=ya}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vss}
T {3 fins: output stack foot} 540 490 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 600 0 0 {name=NNa8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=a6}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vss}
T {4 fins: fout clocks the next cell and feeds B and M (34 fins)} 840 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 600 0 0 {name=NPa8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l62 lab=fout}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=a}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=vdd}
T {4 fins: fout clocks the next cell and feeds B and M (34 fins)} 1140 490 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 600 0 0 {name=NNa9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=fout}
C {lab_pin.sym} 1220 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=a}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=vss}
T {2 fins: clock gate next to xb} 1440 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 600 0 0 {name=NPb1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 1520 630 0 0 {name=l70 lab=xb}
C {lab_pin.sym} 1480 600 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=vdd}
T {2 fins: D = fout} -60 790 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 900 0 0 {name=NPb2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l74 lab=b1}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=fout}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
T {2 fins: D = fout} 240 790 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 900 0 0 {name=NNb1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 870 0 0 {name=l77 lab=xb}
C {lab_pin.sym} 320 930 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 280 900 0 0 {name=l79 lab=fout}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=vss}
T {2 fins: precharge} 540 790 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 900 0 0 {name=NPb3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 620 930 0 0 {name=l82 lab=yb}
C {lab_pin.sym} 580 900 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vdd}
T {2 fins: evaluate, wins the hold race} 840 790 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 900 0 0 {name=NNb2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 870 0 0 {name=l85 lab=yb}
C {lab_pin.sym} 920 930 0 0 {name=l86 lab=b2}
C {lab_pin.sym} 880 900 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 920 900 0 0 {name=l88 lab=vss}
T {2 fins: evaluate foot} 1140 790 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 900 0 0 {name=NNb3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l89 lab=b2}
C {lab_pin.sym} 1220 930 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1220 900 0 0 {name=l92 lab=vss}
T {2 fins: B drives 4 gates} 1440 790 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 900 0 0 {name=NPb4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 930 0 0 {name=l94 lab=b}
C {lab_pin.sym} 1480 900 0 0 {name=l95 lab=yb}
C {lab_pin.sym} 1520 900 0 0 {name=l96 lab=vdd}
T {2 fins: output stack} -60 1090 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1200 0 0 {name=NNb4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=b}
C {lab_pin.sym} 20 1230 0 0 {name=l98 lab=b3}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=yb}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {2 fins: output stack foot} 240 1090 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 1200 0 0 {name=NNb5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l101 lab=b3}
C {lab_pin.sym} 320 1230 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 320 1200 0 0 {name=l104 lab=vss}
T {2 fins: clock gate next to xm} 540 1090 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1200 0 0 {name=NPm1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l105 lab=m2}
C {lab_pin.sym} 620 1230 0 0 {name=l106 lab=xm}
C {lab_pin.sym} 580 1200 0 0 {name=l107 lab=clk}
C {lab_pin.sym} 620 1200 0 0 {name=l108 lab=vdd}
T {2 fins: 3-high pull-up} 840 1090 0 0 0.15 0.15 {}
C {sym/pfet.sym} 900 1200 0 0 {name=NPm2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 920 1230 0 0 {name=l110 lab=m1}
C {lab_pin.sym} 880 1200 0 0 {name=l111 lab=modin_b}
C {lab_pin.sym} 920 1200 0 0 {name=l112 lab=vdd}
T {2 fins: 3-high pull-up} 1140 1090 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1200 0 0 {name=NPm3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=m1}
C {lab_pin.sym} 1220 1230 0 0 {name=l114 lab=m2}
C {lab_pin.sym} 1180 1200 0 0 {name=l115 lab=fout}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 lab=vdd}
T {2 fins: pull-down leg} 1440 1090 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 1200 0 0 {name=NNm1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=l117 lab=xm}
C {lab_pin.sym} 1520 1230 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l119 lab=modin_b}
C {lab_pin.sym} 1520 1200 0 0 {name=l120 lab=vss}
T {2 fins: pull-down leg} -60 1390 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1500 0 0 {name=NNm2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=xm}
C {lab_pin.sym} 20 1530 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l123 lab=fout}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=vss}
T {2 fins: precharge} 240 1390 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 1500 0 0 {name=NPm4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1470 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 320 1530 0 0 {name=l126 lab=ym}
C {lab_pin.sym} 280 1500 0 0 {name=l127 lab=clk}
C {lab_pin.sym} 320 1500 0 0 {name=l128 lab=vdd}
T {2 fins: evaluate, wins the hold race} 540 1390 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1500 0 0 {name=NNm3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1470 0 0 {name=l129 lab=ym}
C {lab_pin.sym} 620 1530 0 0 {name=l130 lab=m3}
C {lab_pin.sym} 580 1500 0 0 {name=l131 lab=xm}
C {lab_pin.sym} 620 1500 0 0 {name=l132 lab=vss}
T {2 fins: evaluate foot} 840 1390 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 1500 0 0 {name=NNm4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1470 0 0 {name=l133 lab=m3}
C {lab_pin.sym} 920 1530 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 880 1500 0 0 {name=l135 lab=clk}
C {lab_pin.sym} 920 1500 0 0 {name=l136 lab=vss}
T {2 fins: modout drives 4 gates of the cell below} 1140 1390 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1500 0 0 {name=NPm5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1470 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1220 1530 0 0 {name=l138 lab=modout}
C {lab_pin.sym} 1180 1500 0 0 {name=l139 lab=ym}
C {lab_pin.sym} 1220 1500 0 0 {name=l140 lab=vdd}
T {2 fins: output stack} 1440 1390 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 1500 0 0 {name=NNm5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1470 0 0 {name=l141 lab=modout}
C {lab_pin.sym} 1520 1530 0 0 {name=l142 lab=m4}
C {lab_pin.sym} 1480 1500 0 0 {name=l143 lab=ym}
C {lab_pin.sym} 1520 1500 0 0 {name=l144 lab=vss}
T {2 fins: output stack foot} -60 1690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1800 0 0 {name=NNm6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=m4}
C {lab_pin.sym} 20 1830 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vss}
T {2 fins: drives 4 gates or the output inverter} 240 1690 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 1800 0 0 {name=NPm6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 320 1830 0 0 {name=l150 lab=modout_b}
C {lab_pin.sym} 280 1800 0 0 {name=l151 lab=modout}
C {lab_pin.sym} 320 1800 0 0 {name=l152 lab=vdd}
T {2 fins: drives 4 gates or the output inverter} 540 1690 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1800 0 0 {name=NNm7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1770 0 0 {name=l153 lab=modout_b}
C {lab_pin.sym} 620 1830 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l155 lab=modout}
C {lab_pin.sym} 620 1800 0 0 {name=l156 lab=vss}
T {wire load on each driven net} -60 2110 0 0 0.15 0.15 {}
C {capa.sym} 0 2200 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l157 lab=a1}
C {lab_pin.sym} 0 2230 0 0 {name=l158 lab=vss}
C {capa.sym} 100 2200 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 100 2170 0 0 {name=l159 lab=a2}
C {lab_pin.sym} 100 2230 0 0 {name=l160 lab=vss}
C {capa.sym} 200 2200 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 200 2170 0 0 {name=l161 lab=xa}
C {lab_pin.sym} 200 2230 0 0 {name=l162 lab=vss}
C {capa.sym} 300 2200 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 300 2170 0 0 {name=l163 lab=a3}
C {lab_pin.sym} 300 2230 0 0 {name=l164 lab=vss}
C {capa.sym} 400 2200 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 400 2170 0 0 {name=l165 lab=a4}
C {lab_pin.sym} 400 2230 0 0 {name=l166 lab=vss}
C {capa.sym} 500 2200 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 500 2170 0 0 {name=l167 lab=ya}
C {lab_pin.sym} 500 2230 0 0 {name=l168 lab=vss}
C {capa.sym} 600 2200 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 600 2170 0 0 {name=l169 lab=a5}
C {lab_pin.sym} 600 2230 0 0 {name=l170 lab=vss}
C {capa.sym} 700 2200 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 700 2170 0 0 {name=l171 lab=a}
C {lab_pin.sym} 700 2230 0 0 {name=l172 lab=vss}
C {capa.sym} 800 2200 0 0 {name=Cw9 value=\{cwire\} m=1}
C {lab_pin.sym} 800 2170 0 0 {name=l173 lab=a6}
C {lab_pin.sym} 800 2230 0 0 {name=l174 lab=vss}
C {capa.sym} 900 2200 0 0 {name=Cw10 value=\{cwire\} m=1}
C {lab_pin.sym} 900 2170 0 0 {name=l175 lab=fout}
C {lab_pin.sym} 900 2230 0 0 {name=l176 lab=vss}
C {capa.sym} 0 2320 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2290 0 0 {name=l177 lab=b1}
C {lab_pin.sym} 0 2350 0 0 {name=l178 lab=vss}
C {capa.sym} 100 2320 0 0 {name=Cw12 value=\{cwire\} m=1}
C {lab_pin.sym} 100 2290 0 0 {name=l179 lab=xb}
C {lab_pin.sym} 100 2350 0 0 {name=l180 lab=vss}
C {capa.sym} 200 2320 0 0 {name=Cw13 value=\{cwire\} m=1}
C {lab_pin.sym} 200 2290 0 0 {name=l181 lab=yb}
C {lab_pin.sym} 200 2350 0 0 {name=l182 lab=vss}
C {capa.sym} 300 2320 0 0 {name=Cw14 value=\{cwire\} m=1}
C {lab_pin.sym} 300 2290 0 0 {name=l183 lab=b2}
C {lab_pin.sym} 300 2350 0 0 {name=l184 lab=vss}
C {capa.sym} 400 2320 0 0 {name=Cw15 value=\{cwire\} m=1}
C {lab_pin.sym} 400 2290 0 0 {name=l185 lab=b}
C {lab_pin.sym} 400 2350 0 0 {name=l186 lab=vss}
C {capa.sym} 500 2320 0 0 {name=Cw16 value=\{cwire\} m=1}
C {lab_pin.sym} 500 2290 0 0 {name=l187 lab=b3}
C {lab_pin.sym} 500 2350 0 0 {name=l188 lab=vss}
C {capa.sym} 600 2320 0 0 {name=Cw17 value=\{cwire\} m=1}
C {lab_pin.sym} 600 2290 0 0 {name=l189 lab=m1}
C {lab_pin.sym} 600 2350 0 0 {name=l190 lab=vss}
C {capa.sym} 700 2320 0 0 {name=Cw18 value=\{cwire\} m=1}
C {lab_pin.sym} 700 2290 0 0 {name=l191 lab=m2}
C {lab_pin.sym} 700 2350 0 0 {name=l192 lab=vss}
C {capa.sym} 800 2320 0 0 {name=Cw19 value=\{cwire\} m=1}
C {lab_pin.sym} 800 2290 0 0 {name=l193 lab=xm}
C {lab_pin.sym} 800 2350 0 0 {name=l194 lab=vss}
C {capa.sym} 900 2320 0 0 {name=Cw20 value=\{cwire\} m=1}
C {lab_pin.sym} 900 2290 0 0 {name=l195 lab=ym}
C {lab_pin.sym} 900 2350 0 0 {name=l196 lab=vss}
C {capa.sym} 0 2440 0 0 {name=Cw21 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2410 0 0 {name=l197 lab=m3}
C {lab_pin.sym} 0 2470 0 0 {name=l198 lab=vss}
C {capa.sym} 100 2440 0 0 {name=Cw22 value=\{cwire\} m=1}
C {lab_pin.sym} 100 2410 0 0 {name=l199 lab=modout}
C {lab_pin.sym} 100 2470 0 0 {name=l200 lab=vss}
C {capa.sym} 200 2440 0 0 {name=Cw23 value=\{cwire\} m=1}
C {lab_pin.sym} 200 2410 0 0 {name=l201 lab=m4}
C {lab_pin.sym} 200 2470 0 0 {name=l202 lab=vss}
C {capa.sym} 300 2440 0 0 {name=Cw24 value=\{cwire\} m=1}
C {lab_pin.sym} 300 2410 0 0 {name=l203 lab=modout_b}
C {lab_pin.sym} 300 2470 0 0 {name=l204 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=clk}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=p}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=modin}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=modin_b}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=fout}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=modout}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=modout_b}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p9 lab=vss}
