v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider logic} -200 -420 0 0 0.4 0.4 {}
T {Clock input buffer, range extension mod3 = mod4 OR NOT n4, output buffer} -200 -470 0 0 0.2 0.2 {}
T {3 fins: input load kept to 3 fins a side} -60 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NPi1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: input load kept to 3 fins a side} 240 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 0 0 0 {name=NNi1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {6 fins: clocks the first cell (13 fins a side)} 540 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 0 0 0 {name=NPi2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=clk1}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=clk_b}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {6 fins: clocks the first cell (13 fins a side)} 840 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 0 0 0 {name=NNi2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=clk1}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=clk_b}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {1 fin: static} 1140 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 0 0 0 {name=NPe1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=n4_b}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=n4}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {1 fin: static} 1440 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 0 0 0 {name=NNe1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=n4_b}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=n4}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {2 fins: NOR pull-up stack} -60 190 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 300 0 0 {name=NPe2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=e1}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=mod4}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {2 fins: NOR pull-up stack} 240 190 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 300 0 0 {name=NPe3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=e1}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=mod3_b}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=n4_b}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vdd}
T {1 fin: NOR pull-down} 540 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 300 0 0 {name=NNe2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=mod3_b}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=mod4}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {1 fin: NOR pull-down} 840 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 300 0 0 {name=NNe3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=mod3_b}
C {lab_pin.sym} 920 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=n4_b}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
T {2 fins: drives 4 gates of cell 3} 1140 190 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 300 0 0 {name=NPe4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l42 lab=mod3}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=mod3_b}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
T {2 fins: drives 4 gates of cell 3} 1440 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 300 0 0 {name=NNe4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=mod3}
C {lab_pin.sym} 1520 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l47 lab=mod3_b}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {4 fins: drives the PFD fb input and the counter} -60 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 600 0 0 {name=NPo1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=div_clk}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=m1_b}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {4 fins: drives the PFD fb input and the counter} 240 490 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 600 0 0 {name=NNo1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=div_clk}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=m1_b}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vss}
T {wire load on each driven net} -60 910 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 970 0 0 {name=l57 lab=clk_b}
C {lab_pin.sym} 0 1030 0 0 {name=l58 lab=vss}
C {capa.sym} 100 1000 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 100 970 0 0 {name=l59 lab=clk1}
C {lab_pin.sym} 100 1030 0 0 {name=l60 lab=vss}
C {capa.sym} 200 1000 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 200 970 0 0 {name=l61 lab=n4_b}
C {lab_pin.sym} 200 1030 0 0 {name=l62 lab=vss}
C {capa.sym} 300 1000 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 300 970 0 0 {name=l63 lab=e1}
C {lab_pin.sym} 300 1030 0 0 {name=l64 lab=vss}
C {capa.sym} 400 1000 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 400 970 0 0 {name=l65 lab=mod3_b}
C {lab_pin.sym} 400 1030 0 0 {name=l66 lab=vss}
C {capa.sym} 500 1000 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 500 970 0 0 {name=l67 lab=mod3}
C {lab_pin.sym} 500 1030 0 0 {name=l68 lab=vss}
C {capa.sym} 600 1000 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 600 970 0 0 {name=l69 lab=div_clk}
C {lab_pin.sym} 600 1030 0 0 {name=l70 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=clk}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=n4}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=mod4}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=m1_b}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=clk1}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=mod3}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=mod3_b}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=div_clk}
C {iopin.sym} -300 -220 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p10 lab=vss}
