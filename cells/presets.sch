v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preset voltages and control mux} -200 -420 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 0 0 0 {name=Npi0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sel0b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sel0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: drives 4 switch gates} -60 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 160 0 0 {name=Nni0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=sel0b}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=sel0}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {1 fin: drives 4 switch gates} -60 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 240 0 0 0 {name=Npi1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 260 30 0 0 {name=l10 lab=sel1b}
C {lab_pin.sym} 220 0 0 0 {name=l11 lab=sel1}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=vdd}
T {1 fin: drives 2 switch gates} 180 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 240 160 0 0 {name=Nni1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 260 130 0 0 {name=l13 lab=sel1b}
C {lab_pin.sym} 260 190 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l15 lab=sel1}
C {lab_pin.sym} 260 160 0 0 {name=l16 lab=vss}
T {1 fin: drives 2 switch gates} 180 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 480 -160 0 0 {name=Npr0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 -190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l18 lab=nx}
C {lab_pin.sym} 460 -160 0 0 {name=l19 lab=sel0}
C {lab_pin.sym} 500 -160 0 0 {name=l20 lab=vdd}
T {NOR pull-up, 2 fins in series} 420 -230 0 0 0.15 0.15 {}
C {sym/pfet.sym} 480 0 0 0 {name=Npr1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=nx}
C {lab_pin.sym} 500 30 0 0 {name=l22 lab=preb}
C {lab_pin.sym} 460 0 0 0 {name=l23 lab=sel1}
C {lab_pin.sym} 500 0 0 0 {name=l24 lab=vdd}
T {NOR pull-up, 2 fins in series} 420 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 480 160 0 0 {name=Nnr0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 130 0 0 {name=l25 lab=preb}
C {lab_pin.sym} 500 190 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l27 lab=sel0}
C {lab_pin.sym} 500 160 0 0 {name=l28 lab=vss}
T {NOR pull-down, 1 fin} 420 90 0 0 0.15 0.15 {}
C {sym/nfet.sym} 720 160 0 0 {name=Nnr1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 130 0 0 {name=l29 lab=preb}
C {lab_pin.sym} 740 190 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 700 160 0 0 {name=l31 lab=sel1}
C {lab_pin.sym} 740 160 0 0 {name=l32 lab=vss}
T {NOR pull-down, 1 fin} 660 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 960 0 0 0 {name=Npp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l34 lab=pre}
C {lab_pin.sym} 940 0 0 0 {name=l35 lab=preb}
C {lab_pin.sym} 980 0 0 0 {name=l36 lab=vdd}
T {2 fins: drives the 16-fin precharge gate} 900 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 960 160 0 0 {name=Nnp model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 130 0 0 {name=l37 lab=pre}
C {lab_pin.sym} 980 190 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 940 160 0 0 {name=l39 lab=preb}
C {lab_pin.sym} 980 160 0 0 {name=l40 lab=vss}
T {2 fins: drives the 16-fin precharge gate} 900 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 560 0 0 {name=Npda model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 530 0 0 {name=l41 lab=pdr}
C {lab_pin.sym} 20 590 0 0 {name=l42 lab=pd}
C {lab_pin.sym} -20 560 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 20 560 0 0 {name=l44 lab=vdd}
T {slvt, 4 fins: diode for I_b, Vsg 0.31 V} -60 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 720 0 0 {name=Npdb model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 690 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 20 750 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} -20 720 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 20 720 0 0 {name=l48 lab=vdd}
T {stacked: 40 nm channel} -60 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 240 560 0 0 {name=Npha model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 260 530 0 0 {name=l49 lab=phr}
C {lab_pin.sym} 260 590 0 0 {name=l50 lab=ph}
C {lab_pin.sym} 220 560 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 260 560 0 0 {name=l52 lab=vdd}
T {copies I_b 1:1 into vhi} 180 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 240 720 0 0 {name=Nphb model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 260 690 0 0 {name=l53 lab=ph}
C {lab_pin.sym} 260 750 0 0 {name=l54 lab=vhi}
C {lab_pin.sym} 220 720 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 260 720 0 0 {name=l56 lab=vdd}
T {stacked as the diode} 180 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 480 560 0 0 {name=Npma model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 500 530 0 0 {name=l57 lab=pmr}
C {lab_pin.sym} 500 590 0 0 {name=l58 lab=pm}
C {lab_pin.sym} 460 560 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 500 560 0 0 {name=l60 lab=vdd}
T {copies I_b 1:1 into the nmos diode} 420 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 480 720 0 0 {name=Npmb model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 500 690 0 0 {name=l61 lab=pm}
C {lab_pin.sym} 500 750 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 460 720 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 500 720 0 0 {name=l64 lab=vdd}
T {stacked as the diode} 420 650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 480 880 0 0 {name=Nnda model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 500 850 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 500 910 0 0 {name=l66 lab=nn}
C {lab_pin.sym} 460 880 0 0 {name=l67 lab=nd}
C {lab_pin.sym} 500 880 0 0 {name=l68 lab=vss}
T {slvt, 2 fins: Vgs 0.34 V keeps the sink saturated at vlo} 420 810 0 0 0.15 0.15 {}
C {sym/nfet.sym} 480 1040 0 0 {name=Nndb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 500 1010 0 0 {name=l69 lab=nn}
C {lab_pin.sym} 500 1070 0 0 {name=l70 lab=nnr}
C {lab_pin.sym} 460 1040 0 0 {name=l71 lab=nd}
C {lab_pin.sym} 500 1040 0 0 {name=l72 lab=vss}
T {stacked: 40 nm channel} 420 970 0 0 0.15 0.15 {}
C {sym/nfet.sym} 720 880 0 0 {name=Nnla model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 850 0 0 {name=l73 lab=vlo}
C {lab_pin.sym} 740 910 0 0 {name=l74 lab=nl}
C {lab_pin.sym} 700 880 0 0 {name=l75 lab=nd}
C {lab_pin.sym} 740 880 0 0 {name=l76 lab=vss}
T {sinks I_b 1:1 from vlo} 660 810 0 0 0.15 0.15 {}
C {sym/nfet.sym} 720 1040 0 0 {name=Nnlb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 1010 0 0 {name=l77 lab=nl}
C {lab_pin.sym} 740 1070 0 0 {name=l78 lab=nlr}
C {lab_pin.sym} 700 1040 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 740 1040 0 0 {name=l80 lab=vss}
T {stacked as the diode} 660 970 0 0 0.15 0.15 {}
C {res.sym} 960 640 0 0 {name=Rh value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 960 610 0 0 {name=l81 lab=vhi}
C {lab_pin.sym} 960 670 0 0 {name=l82 lab=vmid}
T {R_rep/2, R_rep = 10k like the filter R} 920 570 0 0 0.15 0.15 {}
C {res.sym} 960 800 0 0 {name=Rl value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 960 770 0 0 {name=l83 lab=vmid}
C {lab_pin.sym} 960 830 0 0 {name=l84 lab=vlo}
T {R_rep/2} 920 730 0 0 0.15 0.15 {}
C {res.sym} 1200 640 0 0 {name=Rt value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1200 670 0 0 {name=l86 lab=vmid}
T {divider sets V_mid = VDD/2, 2.5k source} 1160 570 0 0 0.15 0.15 {}
C {res.sym} 1200 800 0 0 {name=Rb value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l87 lab=vmid}
C {lab_pin.sym} 1200 830 0 0 {name=l88 lab=vss}
T {lower half of the divider} 1160 730 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1440 160 0 0 {name=Nnt1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1460 130 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 1460 190 0 0 {name=l90 lab=a}
C {lab_pin.sym} 1420 160 0 0 {name=l91 lab=sel0b}
C {lab_pin.sym} 1460 160 0 0 {name=l92 lab=vss}
T {slvt, 2 fins: 2.7k at mid-rail, drives only the ring gate} 1380 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1440 0 0 0 {name=Npt1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l93 lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=l94 lab=vctrl}
C {lab_pin.sym} 1420 0 0 0 {name=l95 lab=sel0}
C {lab_pin.sym} 1460 0 0 0 {name=l96 lab=vdd}
T {pairs the nmos} 1380 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1680 160 0 0 {name=Nnt2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1700 130 0 0 {name=l97 lab=vlo}
C {lab_pin.sym} 1700 190 0 0 {name=l98 lab=a}
C {lab_pin.sym} 1660 160 0 0 {name=l99 lab=sel0}
C {lab_pin.sym} 1700 160 0 0 {name=l100 lab=vss}
T {slvt, 2 fins: 2.7k at mid-rail, drives only the ring gate} 1620 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1680 0 0 0 {name=Npt2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1700 -30 0 0 {name=l101 lab=a}
C {lab_pin.sym} 1700 30 0 0 {name=l102 lab=vlo}
C {lab_pin.sym} 1660 0 0 0 {name=l103 lab=sel0b}
C {lab_pin.sym} 1700 0 0 0 {name=l104 lab=vdd}
T {pairs the nmos} 1620 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1920 160 0 0 {name=Nnt3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1940 130 0 0 {name=l105 lab=vmid}
C {lab_pin.sym} 1940 190 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1900 160 0 0 {name=l107 lab=sel0b}
C {lab_pin.sym} 1940 160 0 0 {name=l108 lab=vss}
T {slvt, 2 fins: 2.7k at mid-rail, drives only the ring gate} 1860 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1920 0 0 0 {name=Npt3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1940 -30 0 0 {name=l109 lab=b}
C {lab_pin.sym} 1940 30 0 0 {name=l110 lab=vmid}
C {lab_pin.sym} 1900 0 0 0 {name=l111 lab=sel0}
C {lab_pin.sym} 1940 0 0 0 {name=l112 lab=vdd}
T {pairs the nmos} 1860 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2160 160 0 0 {name=Nnt4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2180 130 0 0 {name=l113 lab=vhi}
C {lab_pin.sym} 2180 190 0 0 {name=l114 lab=b}
C {lab_pin.sym} 2140 160 0 0 {name=l115 lab=sel0}
C {lab_pin.sym} 2180 160 0 0 {name=l116 lab=vss}
T {slvt, 2 fins: 2.7k at mid-rail, drives only the ring gate} 2100 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2160 0 0 0 {name=Npt4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2180 -30 0 0 {name=l117 lab=b}
C {lab_pin.sym} 2180 30 0 0 {name=l118 lab=vhi}
C {lab_pin.sym} 2140 0 0 0 {name=l119 lab=sel0b}
C {lab_pin.sym} 2180 0 0 0 {name=l120 lab=vdd}
T {pairs the nmos} 2100 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2400 160 0 0 {name=Nnt5 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 130 0 0 {name=l121 lab=a}
C {lab_pin.sym} 2420 190 0 0 {name=l122 lab=vc}
C {lab_pin.sym} 2380 160 0 0 {name=l123 lab=sel1b}
C {lab_pin.sym} 2420 160 0 0 {name=l124 lab=vss}
T {slvt, 2 fins: 2.7k at mid-rail, drives only the ring gate} 2340 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2400 0 0 0 {name=Npt5 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l125 lab=vc}
C {lab_pin.sym} 2420 30 0 0 {name=l126 lab=a}
C {lab_pin.sym} 2380 0 0 0 {name=l127 lab=sel1}
C {lab_pin.sym} 2420 0 0 0 {name=l128 lab=vdd}
T {pairs the nmos} 2340 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2640 160 0 0 {name=Nnt6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2660 130 0 0 {name=l129 lab=b}
C {lab_pin.sym} 2660 190 0 0 {name=l130 lab=vc}
C {lab_pin.sym} 2620 160 0 0 {name=l131 lab=sel1}
C {lab_pin.sym} 2660 160 0 0 {name=l132 lab=vss}
T {slvt, 2 fins: 2.7k at mid-rail, drives only the ring gate} 2580 90 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2640 0 0 0 {name=Npt6 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2660 -30 0 0 {name=l133 lab=vc}
C {lab_pin.sym} 2660 30 0 0 {name=l134 lab=b}
C {lab_pin.sym} 2620 0 0 0 {name=l135 lab=sel1b}
C {lab_pin.sym} 2660 0 0 0 {name=l136 lab=vdd}
T {pairs the nmos} 2580 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1440 560 0 0 {name=Nnpc model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1460 530 0 0 {name=l137 lab=vmid}
C {lab_pin.sym} 1460 590 0 0 {name=l138 lab=vctrl}
C {lab_pin.sym} 1420 560 0 0 {name=l139 lab=pre}
C {lab_pin.sym} 1460 560 0 0 {name=l140 lab=vss}
T {16 fins: 340 ohm at mid-rail, 7 nA off at 125 C} 1380 490 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1440 400 0 0 {name=Nppc model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1460 370 0 0 {name=l141 lab=vctrl}
C {lab_pin.sym} 1460 430 0 0 {name=l142 lab=vmid}
C {lab_pin.sym} 1420 400 0 0 {name=l143 lab=preb}
C {lab_pin.sym} 1460 400 0 0 {name=l144 lab=vdd}
T {pairs the nmos} 1380 330 0 0 0.15 0.15 {}
T {wire load on each driven net} -20 1230 0 0 0.15 0.15 {}
C {capa.sym} 0 1300 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l145 lab=sel0b}
C {lab_pin.sym} 0 1330 0 0 {name=l146 lab=vss}
C {capa.sym} 80 1300 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 80 1270 0 0 {name=l147 lab=sel1b}
C {lab_pin.sym} 80 1330 0 0 {name=l148 lab=vss}
C {capa.sym} 160 1300 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1270 0 0 {name=l149 lab=nx}
C {lab_pin.sym} 160 1330 0 0 {name=l150 lab=vss}
C {capa.sym} 240 1300 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 240 1270 0 0 {name=l151 lab=preb}
C {lab_pin.sym} 240 1330 0 0 {name=l152 lab=vss}
C {capa.sym} 320 1300 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 320 1270 0 0 {name=l153 lab=pre}
C {lab_pin.sym} 320 1330 0 0 {name=l154 lab=vss}
C {capa.sym} 400 1300 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l155 lab=pd}
C {lab_pin.sym} 400 1330 0 0 {name=l156 lab=vss}
C {capa.sym} 480 1300 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l157 lab=ph}
C {lab_pin.sym} 480 1330 0 0 {name=l158 lab=vss}
C {capa.sym} 560 1300 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 560 1270 0 0 {name=l159 lab=vhi}
C {lab_pin.sym} 560 1330 0 0 {name=l160 lab=vss}
C {capa.sym} 640 1300 0 0 {name=Cw9 value=\{cwire\} m=1}
C {lab_pin.sym} 640 1270 0 0 {name=l161 lab=pm}
C {lab_pin.sym} 640 1330 0 0 {name=l162 lab=vss}
C {capa.sym} 720 1300 0 0 {name=Cw10 value=\{cwire\} m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l163 lab=nd}
C {lab_pin.sym} 720 1330 0 0 {name=l164 lab=vss}
C {capa.sym} 800 1300 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l165 lab=nn}
C {lab_pin.sym} 800 1330 0 0 {name=l166 lab=vss}
C {capa.sym} 880 1300 0 0 {name=Cw12 value=\{cwire\} m=1}
C {lab_pin.sym} 880 1270 0 0 {name=l167 lab=vlo}
C {lab_pin.sym} 880 1330 0 0 {name=l168 lab=vss}
C {capa.sym} 960 1300 0 0 {name=Cw13 value=\{cwire\} m=1}
C {lab_pin.sym} 960 1270 0 0 {name=l169 lab=nl}
C {lab_pin.sym} 960 1330 0 0 {name=l170 lab=vss}
C {capa.sym} 1040 1300 0 0 {name=Cw14 value=\{cwire\} m=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l171 lab=vmid}
C {lab_pin.sym} 1040 1330 0 0 {name=l172 lab=vss}
C {capa.sym} 1120 1300 0 0 {name=Cw15 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 1270 0 0 {name=l173 lab=a}
C {lab_pin.sym} 1120 1330 0 0 {name=l174 lab=vss}
C {capa.sym} 1200 1300 0 0 {name=Cw16 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l175 lab=b}
C {lab_pin.sym} 1200 1330 0 0 {name=l176 lab=vss}
C {capa.sym} 1280 1300 0 0 {name=Cw17 value=\{cwire\} m=1}
C {lab_pin.sym} 1280 1270 0 0 {name=l177 lab=vc}
C {lab_pin.sym} 1280 1330 0 0 {name=l178 lab=vss}
C {capa.sym} 1360 1300 0 0 {name=Cw18 value=\{cwire\} m=1}
C {lab_pin.sym} 1360 1270 0 0 {name=l179 lab=vctrl}
C {lab_pin.sym} 1360 1330 0 0 {name=l180 lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=ibias}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=sel0}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=sel1}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=vc}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=vss}
C {res.sym} 0 1600 0 0 {name=Rpd value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 0 1630 0 0 {name=l182 lab=pdr}
T {10k: 0.1 V at I_b, degenerates the preset diode} -40 1530 0 0 0.15 0.15 {}
C {res.sym} 300 1600 0 0 {name=Rph value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 300 1630 0 0 {name=l184 lab=phr}
T {10k: as Rpd, V_hi source} 260 1530 0 0 0.15 0.15 {}
C {res.sym} 600 1600 0 0 {name=Rpm value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 600 1630 0 0 {name=l186 lab=pmr}
T {10k: as Rpd, V_lo mirror feed} 560 1530 0 0 0.15 0.15 {}
C {res.sym} 900 1600 0 0 {name=Rnd value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l187 lab=nnr}
C {lab_pin.sym} 900 1630 0 0 {name=l188 lab=vss}
T {10k: degenerates the V_lo mirror diode} 860 1530 0 0 0.15 0.15 {}
C {res.sym} 1200 1600 0 0 {name=Rnl value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l189 lab=nlr}
C {lab_pin.sym} 1200 1630 0 0 {name=l190 lab=vss}
T {10k: as Rnd, V_lo sink} 1160 1530 0 0 0.15 0.15 {}
C {capa.sym} 0 2000 0 0 {name=Cw19 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l191 lab=pdr}
C {lab_pin.sym} 0 2030 0 0 {name=l192 lab=vss}
C {capa.sym} 160 2000 0 0 {name=Cw20 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1970 0 0 {name=l193 lab=phr}
C {lab_pin.sym} 160 2030 0 0 {name=l194 lab=vss}
C {capa.sym} 320 2000 0 0 {name=Cw21 value=\{cwire\} m=1}
C {lab_pin.sym} 320 1970 0 0 {name=l195 lab=pmr}
C {lab_pin.sym} 320 2030 0 0 {name=l196 lab=vss}
C {capa.sym} 480 2000 0 0 {name=Cw22 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1970 0 0 {name=l197 lab=nnr}
C {lab_pin.sym} 480 2030 0 0 {name=l198 lab=vss}
C {capa.sym} 640 2000 0 0 {name=Cw23 value=\{cwire\} m=1}
C {lab_pin.sym} 640 1970 0 0 {name=l199 lab=nlr}
C {lab_pin.sym} 640 2030 0 0 {name=l200 lab=vss}
