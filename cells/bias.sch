v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -200 -420 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 0 0 0 {name=Npen model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: drives four gates} -60 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 160 0 0 {name=Nnen model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {1 fin: drives four gates} -60 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 240 0 0 0 {name=Np3a model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=p3}
C {lab_pin.sym} 260 30 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=vdd}
T {slvt, 4 fins: Vsg 0.31 V at 10 uA, leaves Nn2 room at 0.665 V} 180 -70 0 0 0.15 0.15 {}
C {sym/pfet.sym} 240 -160 0 0 {name=Np3b model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 260 -190 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 260 -130 0 0 {name=l14 lab=p3}
C {lab_pin.sym} 220 -160 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 260 -160 0 0 {name=l16 lab=vdd}
T {stacked: 40 nm channel for output resistance} 180 -230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 240 160 0 0 {name=Nn1a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 130 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 260 190 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 220 160 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 260 160 0 0 {name=l20 lab=vss}
T {lvt, 2 fins: reference device, vbn 0.40 V} 180 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 240 320 0 0 {name=Nn1b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 290 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 260 350 0 0 {name=l22 lab=n1r}
C {lab_pin.sym} 220 320 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 260 320 0 0 {name=l24 lab=vss}
T {stacked: 40 nm channel} 180 250 0 0 0.15 0.15 {}
C {sym/pfet.sym} 480 0 0 0 {name=Np4a model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=p4}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 460 0 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 500 0 0 0 {name=l28 lab=vdd}
T {diode, matches Np3} 420 -70 0 0 0.15 0.15 {}
C {sym/pfet.sym} 480 -160 0 0 {name=Np4b model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 500 -190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l30 lab=p4}
C {lab_pin.sym} 460 -160 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 500 -160 0 0 {name=l32 lab=vdd}
T {stacked as Np3} 420 -230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 480 160 0 0 {name=Nn2a model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 500 130 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 500 190 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 460 160 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 500 160 0 0 {name=l36 lab=vss}
T {8 fins: 4 times Nn1, sets Vgs step I*R} 420 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 480 320 0 0 {name=Nn2b model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 500 290 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 500 350 0 0 {name=l38 lab=rs}
C {lab_pin.sym} 460 320 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 500 320 0 0 {name=l40 lab=vss}
T {stacked as Nn1} 420 250 0 0 0.15 0.15 {}
C {res.sym} 560 480 0 0 {name=R1 value=\{7k*res_scale\} m=1}
C {lab_pin.sym} 560 450 0 0 {name=l41 lab=rs}
C {lab_pin.sym} 560 510 0 0 {name=l42 lab=r1b}
T {7k: I_b 11 uA at tt with Rd1 and Rd2} 520 410 0 0 0.15 0.15 {}
C {sym/nfet.sym} 720 160 0 0 {name=Nnoff model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 130 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 740 190 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 700 160 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 740 160 0 0 {name=l46 lab=vss}
T {rvt, 1 fin: holds vbn low when off} 660 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 720 0 0 0 {name=Npoff model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 700 0 0 0 {name=l49 lab=en}
C {lab_pin.sym} 740 0 0 0 {name=l50 lab=vdd}
T {rvt, 1 fin: holds vbp high when off} 660 -70 0 0 0.15 0.15 {}
C {sym/pfet.sym} 960 0 0 0 {name=Npsa model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 0 {name=l51 lab=s1}
C {lab_pin.sym} 980 30 0 0 {name=l52 lab=st}
C {lab_pin.sym} 940 0 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=vdd}
T {sram, 1 fin, stack of 4: weak pull-up, 6 uA spent} 900 -70 0 0 0.15 0.15 {}
C {sym/pfet.sym} 960 -160 0 0 {name=Npsb model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 980 -190 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 980 -130 0 0 {name=l56 lab=s1}
C {lab_pin.sym} 940 -160 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 980 -160 0 0 {name=l58 lab=vdd}
T {stacked for weakness} 900 -230 0 0 0.15 0.15 {}
C {sym/pfet.sym} 960 -320 0 0 {name=Npsc model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 980 -350 0 0 {name=l59 lab=s3}
C {lab_pin.sym} 980 -290 0 0 {name=l60 lab=s2}
C {lab_pin.sym} 940 -320 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 980 -320 0 0 {name=l62 lab=vdd}
T {stacked for weakness} 900 -390 0 0 0.15 0.15 {}
C {sym/pfet.sym} 960 -480 0 0 {name=Npsd model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 980 -510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 980 -450 0 0 {name=l64 lab=s3}
C {lab_pin.sym} 940 -480 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 980 -480 0 0 {name=l66 lab=vdd}
T {stacked for weakness} 900 -550 0 0 0.15 0.15 {}
C {sym/nfet.sym} 960 160 0 0 {name=Nns2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 130 0 0 {name=l67 lab=st}
C {lab_pin.sym} 980 190 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 940 160 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 980 160 0 0 {name=l70 lab=vss}
T {2 fins: pulls st low once running} 900 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 160 0 0 {name=Nns3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 130 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 1220 190 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1180 160 0 0 {name=l73 lab=st}
C {lab_pin.sym} 1220 160 0 0 {name=l74 lab=vss}
T {1 fin: kicks current from vbp into vbn} 1140 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 960 320 0 0 {name=Nnsc model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 290 0 0 {name=l75 lab=st}
C {lab_pin.sym} 980 350 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 940 320 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 980 320 0 0 {name=l78 lab=vss}
T {rvt, 1 fin: clamps st low when off} 900 250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1440 160 0 0 {name=Noca model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 130 0 0 {name=l79 lab=ib_cp}
C {lab_pin.sym} 1460 190 0 0 {name=l80 lab=oc}
C {lab_pin.sym} 1420 160 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1460 160 0 0 {name=l82 lab=vss}
T {copies Nn1 1:1, sinks I_b} 1380 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1440 320 0 0 {name=Nocb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 290 0 0 {name=l83 lab=oc}
C {lab_pin.sym} 1460 350 0 0 {name=l84 lab=ocr}
C {lab_pin.sym} 1420 320 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1460 320 0 0 {name=l86 lab=vss}
T {stacked as Nn1} 1380 250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1680 160 0 0 {name=Nopa model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 130 0 0 {name=l87 lab=ib_pre}
C {lab_pin.sym} 1700 190 0 0 {name=l88 lab=op}
C {lab_pin.sym} 1660 160 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1700 160 0 0 {name=l90 lab=vss}
T {copies Nn1 1:1, sinks I_b} 1620 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1680 320 0 0 {name=Nopb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 290 0 0 {name=l91 lab=op}
C {lab_pin.sym} 1700 350 0 0 {name=l92 lab=opr}
C {lab_pin.sym} 1660 320 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1700 320 0 0 {name=l94 lab=vss}
T {stacked as Nn1} 1620 250 0 0 0.15 0.15 {}
T {wire load on each driven net} -20 630 0 0 0.15 0.15 {}
C {capa.sym} 0 700 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 670 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 0 730 0 0 {name=l96 lab=vss}
C {capa.sym} 80 700 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 80 670 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 80 730 0 0 {name=l98 lab=vss}
C {capa.sym} 160 700 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 160 670 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 160 730 0 0 {name=l100 lab=vss}
C {capa.sym} 240 700 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 240 670 0 0 {name=l101 lab=p3}
C {lab_pin.sym} 240 730 0 0 {name=l102 lab=vss}
C {capa.sym} 320 700 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 320 670 0 0 {name=l103 lab=p4}
C {lab_pin.sym} 320 730 0 0 {name=l104 lab=vss}
C {capa.sym} 400 700 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 400 670 0 0 {name=l105 lab=n1}
C {lab_pin.sym} 400 730 0 0 {name=l106 lab=vss}
C {capa.sym} 480 700 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 480 670 0 0 {name=l107 lab=n2}
C {lab_pin.sym} 480 730 0 0 {name=l108 lab=vss}
C {capa.sym} 560 700 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 560 670 0 0 {name=l109 lab=rs}
C {lab_pin.sym} 560 730 0 0 {name=l110 lab=vss}
C {capa.sym} 640 700 0 0 {name=Cw9 value=\{cwire\} m=1}
C {lab_pin.sym} 640 670 0 0 {name=l111 lab=st}
C {lab_pin.sym} 640 730 0 0 {name=l112 lab=vss}
C {capa.sym} 720 700 0 0 {name=Cw10 value=\{cwire\} m=1}
C {lab_pin.sym} 720 670 0 0 {name=l113 lab=s1}
C {lab_pin.sym} 720 730 0 0 {name=l114 lab=vss}
C {capa.sym} 800 700 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} 800 670 0 0 {name=l115 lab=s2}
C {lab_pin.sym} 800 730 0 0 {name=l116 lab=vss}
C {capa.sym} 880 700 0 0 {name=Cw12 value=\{cwire\} m=1}
C {lab_pin.sym} 880 670 0 0 {name=l117 lab=s3}
C {lab_pin.sym} 880 730 0 0 {name=l118 lab=vss}
C {capa.sym} 960 700 0 0 {name=Cw13 value=\{cwire\} m=1}
C {lab_pin.sym} 960 670 0 0 {name=l119 lab=oc}
C {lab_pin.sym} 960 730 0 0 {name=l120 lab=vss}
C {capa.sym} 1040 700 0 0 {name=Cw14 value=\{cwire\} m=1}
C {lab_pin.sym} 1040 670 0 0 {name=l121 lab=op}
C {lab_pin.sym} 1040 730 0 0 {name=l122 lab=vss}
C {capa.sym} 1120 700 0 0 {name=Cw15 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 670 0 0 {name=l123 lab=ib_cp}
C {lab_pin.sym} 1120 730 0 0 {name=l124 lab=vss}
C {capa.sym} 1200 700 0 0 {name=Cw16 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l125 lab=ib_pre}
C {lab_pin.sym} 1200 730 0 0 {name=l126 lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=en}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=ib_cp}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=ib_pre}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=vss}
C {res.sym} 0 1000 0 0 {name=Rd1 value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 0 970 0 0 {name=l127 lab=n1r}
C {lab_pin.sym} 0 1030 0 0 {name=l128 lab=vss}
T {10k: degenerates the reference diode and its two copies} -40 930 0 0 0.15 0.15 {}
C {res.sym} 300 1000 0 0 {name=Rd2 value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 300 970 0 0 {name=l129 lab=r1b}
C {lab_pin.sym} 300 1030 0 0 {name=l130 lab=vss}
T {10k: matches Rd1 under Nn2, so I_b stays set by R1} 260 930 0 0 0.15 0.15 {}
C {res.sym} 600 1000 0 0 {name=Rdc value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 600 970 0 0 {name=l131 lab=ocr}
C {lab_pin.sym} 600 1030 0 0 {name=l132 lab=vss}
T {10k: as Rd1, ib_cp copy} 560 930 0 0 0.15 0.15 {}
C {res.sym} 900 1000 0 0 {name=Rdp value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 900 970 0 0 {name=l133 lab=opr}
C {lab_pin.sym} 900 1030 0 0 {name=l134 lab=vss}
T {10k: as Rd1, ib_pre copy} 860 930 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=Cw17 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l135 lab=n1r}
C {lab_pin.sym} 0 1430 0 0 {name=l136 lab=vss}
C {capa.sym} 160 1400 0 0 {name=Cw18 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1370 0 0 {name=l137 lab=r1b}
C {lab_pin.sym} 160 1430 0 0 {name=l138 lab=vss}
C {capa.sym} 320 1400 0 0 {name=Cw19 value=\{cwire\} m=1}
C {lab_pin.sym} 320 1370 0 0 {name=l139 lab=ocr}
C {lab_pin.sym} 320 1430 0 0 {name=l140 lab=vss}
C {capa.sym} 480 1400 0 0 {name=Cw20 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1370 0 0 {name=l141 lab=opr}
C {lab_pin.sym} 480 1430 0 0 {name=l142 lab=vss}
