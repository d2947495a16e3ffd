v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monitor reference path} -120 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=ref}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=ph0}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=ph4}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=zero}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=ld0}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=ld1}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=ld2}
C {iopin.sym} -300 -120 0 0 {name=p11 lab=ld3}
C {iopin.sym} -300 -100 0 0 {name=p8 lab=clk}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p10 lab=vss}
T {1 fin: samples a level} -140 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 60 0 0 {name=Nnr0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=zrn_0}
C {lab_pin.sym} -80 90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=vss}
T {1 fin: samples a level} 120 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 60 0 0 {name=Nnr1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=zrn}
C {lab_pin.sym} 180 90 0 0 {name=l6 lab=zrn_0}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=zero}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=vss}
T {1 fin: samples a level} 380 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 60 0 0 {name=Npr0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 90 0 0 {name=l10 lab=zrn}
C {lab_pin.sym} 400 60 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 440 60 0 0 {name=l12 lab=vdd}
T {1 fin: samples a level} 640 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 680 60 0 0 {name=Npr1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 700 90 0 0 {name=l14 lab=zrn}
C {lab_pin.sym} 660 60 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 700 60 0 0 {name=l16 lab=vdd}
T {1+1 fins: light load on the ring} 900 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 60 0 0 {name=Npc1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 960 90 0 0 {name=l18 lab=ck4b}
C {lab_pin.sym} 920 60 0 0 {name=l19 lab=ph4}
C {lab_pin.sym} 960 60 0 0 {name=l20 lab=vdd}
T {1+1 fins: light load on the ring} 1160 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 60 0 0 {name=Nnc1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=ck4b}
C {lab_pin.sym} 1220 90 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l23 lab=ph4}
C {lab_pin.sym} 1220 60 0 0 {name=l24 lab=vss}
T {2+2 fins: clocks two flip-flops} -140 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 300 0 0 {name=Npc2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -80 330 0 0 {name=l26 lab=ck4}
C {lab_pin.sym} -120 300 0 0 {name=l27 lab=ck4b}
C {lab_pin.sym} -80 300 0 0 {name=l28 lab=vdd}
T {2+2 fins: clocks two flip-flops} 120 220 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 300 0 0 {name=Nnc2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 270 0 0 {name=l29 lab=ck4}
C {lab_pin.sym} 180 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 140 300 0 0 {name=l31 lab=ck4b}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=vss}
T {1 fin: state only} 380 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 300 0 0 {name=Npf1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 440 330 0 0 {name=l34 lab=fn1}
C {lab_pin.sym} 400 300 0 0 {name=l35 lab=zrn}
C {lab_pin.sym} 440 300 0 0 {name=l36 lab=vdd}
T {1 fin: state only} 640 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 680 300 0 0 {name=Npf2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 270 0 0 {name=l37 lab=fn1}
C {lab_pin.sym} 700 330 0 0 {name=l38 lab=fx}
C {lab_pin.sym} 660 300 0 0 {name=l39 lab=ck4}
C {lab_pin.sym} 700 300 0 0 {name=l40 lab=vdd}
T {1 fin: state only} 900 220 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 300 0 0 {name=Nnf1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 270 0 0 {name=l41 lab=fx}
C {lab_pin.sym} 960 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l43 lab=zrn}
C {lab_pin.sym} 960 300 0 0 {name=l44 lab=vss}
T {1 fin: state only} 1160 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 300 0 0 {name=Npf3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=fy}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=ck4}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {1 fin: state only} -140 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 540 0 0 {name=Nnf2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 510 0 0 {name=l49 lab=fy}
C {lab_pin.sym} -80 570 0 0 {name=l50 lab=fn2}
C {lab_pin.sym} -120 540 0 0 {name=l51 lab=fx}
C {lab_pin.sym} -80 540 0 0 {name=l52 lab=vss}
T {1 fin: state only} 120 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 540 0 0 {name=Nnf3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 510 0 0 {name=l53 lab=fn2}
C {lab_pin.sym} 180 570 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 140 540 0 0 {name=l55 lab=ck4}
C {lab_pin.sym} 180 540 0 0 {name=l56 lab=vss}
T {1 fin: state only} 380 460 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 540 0 0 {name=Npf4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 510 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 440 570 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 400 540 0 0 {name=l59 lab=fy}
C {lab_pin.sym} 440 540 0 0 {name=l60 lab=vdd}
T {1 fin: state only} 640 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 540 0 0 {name=Nnf4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 510 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 700 570 0 0 {name=l62 lab=fn3}
C {lab_pin.sym} 660 540 0 0 {name=l63 lab=ck4}
C {lab_pin.sym} 700 540 0 0 {name=l64 lab=vss}
T {1 fin: state only} 900 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 540 0 0 {name=Nnf5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 510 0 0 {name=l65 lab=fn3}
C {lab_pin.sym} 960 570 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 920 540 0 0 {name=l67 lab=fy}
C {lab_pin.sym} 960 540 0 0 {name=l68 lab=vss}
T {1 fin: state only} 1160 460 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 540 0 0 {name=Npg1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 510 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l70 lab=gn1}
C {lab_pin.sym} 1180 540 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 1220 540 0 0 {name=l72 lab=vdd}
T {1 fin: state only} -140 700 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 780 0 0 {name=Npg2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 750 0 0 {name=l73 lab=gn1}
C {lab_pin.sym} -80 810 0 0 {name=l74 lab=gx}
C {lab_pin.sym} -120 780 0 0 {name=l75 lab=ck4}
C {lab_pin.sym} -80 780 0 0 {name=l76 lab=vdd}
T {1 fin: state only} 120 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 780 0 0 {name=Nng1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 750 0 0 {name=l77 lab=gx}
C {lab_pin.sym} 180 810 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 140 780 0 0 {name=l79 lab=o1}
C {lab_pin.sym} 180 780 0 0 {name=l80 lab=vss}
T {1 fin: state only} 380 700 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 780 0 0 {name=Npg3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 750 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 440 810 0 0 {name=l82 lab=gy}
C {lab_pin.sym} 400 780 0 0 {name=l83 lab=ck4}
C {lab_pin.sym} 440 780 0 0 {name=l84 lab=vdd}
T {1 fin: state only} 640 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 780 0 0 {name=Nng2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 750 0 0 {name=l85 lab=gy}
C {lab_pin.sym} 700 810 0 0 {name=l86 lab=gn2}
C {lab_pin.sym} 660 780 0 0 {name=l87 lab=gx}
C {lab_pin.sym} 700 780 0 0 {name=l88 lab=vss}
T {1 fin: state only} 900 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 780 0 0 {name=Nng3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 750 0 0 {name=l89 lab=gn2}
C {lab_pin.sym} 960 810 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l91 lab=ck4}
C {lab_pin.sym} 960 780 0 0 {name=l92 lab=vss}
T {1 fin: state only} 1160 700 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 780 0 0 {name=Npg4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 750 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 810 0 0 {name=l94 lab=o2}
C {lab_pin.sym} 1180 780 0 0 {name=l95 lab=gy}
C {lab_pin.sym} 1220 780 0 0 {name=l96 lab=vdd}
T {1 fin: state only} -140 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 1020 0 0 {name=Nng4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 990 0 0 {name=l97 lab=o2}
C {lab_pin.sym} -80 1050 0 0 {name=l98 lab=gn3}
C {lab_pin.sym} -120 1020 0 0 {name=l99 lab=ck4}
C {lab_pin.sym} -80 1020 0 0 {name=l100 lab=vss}
T {1 fin: state only} 120 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 1020 0 0 {name=Nng5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 990 0 0 {name=l101 lab=gn3}
C {lab_pin.sym} 180 1050 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 140 1020 0 0 {name=l103 lab=gy}
C {lab_pin.sym} 180 1020 0 0 {name=l104 lab=vss}
T {1 fin: gate changes while ph0 is low} 380 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 1020 0 0 {name=Nnh0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 990 0 0 {name=l105 lab=gb_0}
C {lab_pin.sym} 440 1050 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 400 1020 0 0 {name=l107 lab=o2}
C {lab_pin.sym} 440 1020 0 0 {name=l108 lab=vss}
T {1 fin: gate changes while ph0 is low} 640 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 1020 0 0 {name=Nnh1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 990 0 0 {name=l109 lab=gb}
C {lab_pin.sym} 700 1050 0 0 {name=l110 lab=gb_0}
C {lab_pin.sym} 660 1020 0 0 {name=l111 lab=o1}
C {lab_pin.sym} 700 1020 0 0 {name=l112 lab=vss}
T {1 fin: gate changes while ph0 is low} 900 940 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 1020 0 0 {name=Nph0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 990 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 960 1050 0 0 {name=l114 lab=gb}
C {lab_pin.sym} 920 1020 0 0 {name=l115 lab=o1}
C {lab_pin.sym} 960 1020 0 0 {name=l116 lab=vdd}
T {1 fin: gate changes while ph0 is low} 1160 940 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1020 0 0 {name=Nph1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 990 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1220 1050 0 0 {name=l118 lab=gb}
C {lab_pin.sym} 1180 1020 0 0 {name=l119 lab=o2}
C {lab_pin.sym} 1220 1020 0 0 {name=l120 lab=vdd}
T {1 fin: weak pull-up} -140 1180 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 1260 0 0 {name=Npir model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 1230 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -80 1290 0 0 {name=l122 lab=ra}
C {lab_pin.sym} -120 1260 0 0 {name=l123 lab=ref}
C {lab_pin.sym} -80 1260 0 0 {name=l124 lab=vdd}
T {strong pull-down: switches early on a slow rising edge, as the ring gives} 120 1180 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 1260 0 0 {name=Nnir model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 1230 0 0 {name=l125 lab=ra}
C {lab_pin.sym} 180 1290 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 140 1260 0 0 {name=l127 lab=ref}
C {lab_pin.sym} 180 1260 0 0 {name=l128 lab=vss}
T {1 fin: weak pull-up} 380 1180 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 1260 0 0 {name=Npip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 1230 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 440 1290 0 0 {name=l130 lab=pa}
C {lab_pin.sym} 400 1260 0 0 {name=l131 lab=ph0}
C {lab_pin.sym} 440 1260 0 0 {name=l132 lab=vdd}
T {strong pull-down: switches early on a slow rising edge, as the ring gives} 640 1180 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 1260 0 0 {name=Nnip model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1230 0 0 {name=l133 lab=pa}
C {lab_pin.sym} 700 1290 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 660 1260 0 0 {name=l135 lab=ph0}
C {lab_pin.sym} 700 1260 0 0 {name=l136 lab=vss}
T {2 fins: same gate as the ph0 leg} 900 1180 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 1260 0 0 {name=Npu0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 960 1230 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 960 1290 0 0 {name=l138 lab=u_0}
C {lab_pin.sym} 920 1260 0 0 {name=l139 lab=zero}
C {lab_pin.sym} 960 1260 0 0 {name=l140 lab=vdd}
T {2 fins: same gate as the ph0 leg} 1160 1180 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1260 0 0 {name=Npu1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1230 0 0 {name=l141 lab=u_0}
C {lab_pin.sym} 1220 1290 0 0 {name=l142 lab=u}
C {lab_pin.sym} 1180 1260 0 0 {name=l143 lab=ra}
C {lab_pin.sym} 1220 1260 0 0 {name=l144 lab=vdd}
T {2 fins: same gate as the ph0 leg} -140 1420 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 1500 0 0 {name=Nnu0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 1470 0 0 {name=l145 lab=u}
C {lab_pin.sym} -80 1530 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -120 1500 0 0 {name=l147 lab=zero}
C {lab_pin.sym} -80 1500 0 0 {name=l148 lab=vss}
T {2 fins: same gate as the ph0 leg} 120 1420 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 1500 0 0 {name=Nnu1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 1470 0 0 {name=l149 lab=u}
C {lab_pin.sym} 180 1530 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 140 1500 0 0 {name=l151 lab=ra}
C {lab_pin.sym} 180 1500 0 0 {name=l152 lab=vss}
T {2 fins: same gate as the ref leg} 380 1420 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 1500 0 0 {name=Npv0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 1470 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 440 1530 0 0 {name=l154 lab=v_0}
C {lab_pin.sym} 400 1500 0 0 {name=l155 lab=gb}
C {lab_pin.sym} 440 1500 0 0 {name=l156 lab=vdd}
T {2 fins: same gate as the ref leg} 640 1420 0 0 0.15 0.15 {}
C {sym/pfet.sym} 680 1500 0 0 {name=Npv1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 1470 0 0 {name=l157 lab=v_0}
C {lab_pin.sym} 700 1530 0 0 {name=l158 lab=v}
C {lab_pin.sym} 660 1500 0 0 {name=l159 lab=pa}
C {lab_pin.sym} 700 1500 0 0 {name=l160 lab=vdd}
T {2 fins: same gate as the ref leg} 900 1420 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 1500 0 0 {name=Nnv0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 960 1470 0 0 {name=l161 lab=v}
C {lab_pin.sym} 960 1530 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l163 lab=gb}
C {lab_pin.sym} 960 1500 0 0 {name=l164 lab=vss}
T {2 fins: same gate as the ref leg} 1160 1420 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1500 0 0 {name=Nnv1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1470 0 0 {name=l165 lab=v}
C {lab_pin.sym} 1220 1530 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l167 lab=pa}
C {lab_pin.sym} 1220 1500 0 0 {name=l168 lab=vss}
T {2 fins: drives one inverter} -140 1660 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 1740 0 0 {name=Npo0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 1710 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -80 1770 0 0 {name=l170 lab=muxb_0}
C {lab_pin.sym} -120 1740 0 0 {name=l171 lab=u}
C {lab_pin.sym} -80 1740 0 0 {name=l172 lab=vdd}
T {2 fins: drives one inverter} 120 1660 0 0 0.15 0.15 {}
C {sym/pfet.sym} 160 1740 0 0 {name=Npo1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 1710 0 0 {name=l173 lab=muxb_0}
C {lab_pin.sym} 180 1770 0 0 {name=l174 lab=muxb}
C {lab_pin.sym} 140 1740 0 0 {name=l175 lab=v}
C {lab_pin.sym} 180 1740 0 0 {name=l176 lab=vdd}
T {2 fins: drives one inverter} 380 1660 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 1740 0 0 {name=Nno0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 1710 0 0 {name=l177 lab=muxb}
C {lab_pin.sym} 440 1770 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 400 1740 0 0 {name=l179 lab=u}
C {lab_pin.sym} 440 1740 0 0 {name=l180 lab=vss}
T {2 fins: drives one inverter} 640 1660 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 1740 0 0 {name=Nno1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 1710 0 0 {name=l181 lab=muxb}
C {lab_pin.sym} 700 1770 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 660 1740 0 0 {name=l183 lab=v}
C {lab_pin.sym} 700 1740 0 0 {name=l184 lab=vss}
T {4+4 fins: drives the replica buffer} 900 1660 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 1740 0 0 {name=Npmx model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 960 1710 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 960 1770 0 0 {name=l186 lab=mux}
C {lab_pin.sym} 920 1740 0 0 {name=l187 lab=muxb}
C {lab_pin.sym} 960 1740 0 0 {name=l188 lab=vdd}
T {4+4 fins: drives the replica buffer} 1160 1660 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1740 0 0 {name=Nnmx model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 1710 0 0 {name=l189 lab=mux}
C {lab_pin.sym} 1220 1770 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1180 1740 0 0 {name=l191 lab=muxb}
C {lab_pin.sym} 1220 1740 0 0 {name=l192 lab=vss}
T {replica of the phase buffer} -140 1900 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 1980 0 0 {name=Npq1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -80 1950 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -80 2010 0 0 {name=l194 lab=rmid}
C {lab_pin.sym} -120 1980 0 0 {name=l195 lab=mux}
C {lab_pin.sym} -80 1980 0 0 {name=l196 lab=vdd}
T {replica of the phase buffer} 120 1900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 1980 0 0 {name=Nnq1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 180 1950 0 0 {name=l197 lab=rmid}
C {lab_pin.sym} 180 2010 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 140 1980 0 0 {name=l199 lab=mux}
C {lab_pin.sym} 180 1980 0 0 {name=l200 lab=vss}
T {replica of the phase buffer} 380 1900 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 1980 0 0 {name=Npq2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 440 1950 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 440 2010 0 0 {name=l202 lab=rout}
C {lab_pin.sym} 400 1980 0 0 {name=l203 lab=rmid}
C {lab_pin.sym} 440 1980 0 0 {name=l204 lab=vdd}
T {replica of the phase buffer} 640 1900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 1980 0 0 {name=Nnq2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 700 1950 0 0 {name=l205 lab=rout}
C {lab_pin.sym} 700 2010 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 660 1980 0 0 {name=l207 lab=rmid}
C {lab_pin.sym} 700 1980 0 0 {name=l208 lab=vss}
T {dummy: the rest of a buffer's fan-out} 900 1900 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 1980 0 0 {name=Npd model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 960 1950 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 960 2010 0 0 {name=l210 lab=rdum}
C {lab_pin.sym} 920 1980 0 0 {name=l211 lab=rout}
C {lab_pin.sym} 960 1980 0 0 {name=l212 lab=vdd}
T {dummy: the rest of a buffer's fan-out} 1160 1900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 1980 0 0 {name=Nnd model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1220 1950 0 0 {name=l213 lab=rdum}
C {lab_pin.sym} 1220 2010 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1180 1980 0 0 {name=l215 lab=rout}
C {lab_pin.sym} 1220 1980 0 0 {name=l216 lab=vss}
T {as the phase bus load} -140 2140 0 0 0.15 0.15 {}
C {capa.sym} -100 2220 0 0 {name=Cb value=\{8f*cap_scale\} m=1}
C {lab_pin.sym} -100 2190 0 0 {name=l217 lab=rout}
C {lab_pin.sym} -100 2250 0 0 {name=l218 lab=vss}
T {as the phase bus load} 120 2140 0 0 0.15 0.15 {}
C {capa.sym} 160 2220 0 0 {name=Cba value=\{3.7f*cap_scale\} m=1}
C {lab_pin.sym} 160 2190 0 0 {name=l219 lab=rout}
C {lab_pin.sym} 160 2250 0 0 {name=l220 lab=rka}
T {as in the interpolator} 380 2140 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 2220 0 0 {name=Nla model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 440 2190 0 0 {name=l221 lab=rka}
C {lab_pin.sym} 440 2250 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 400 2220 0 0 {name=l223 lab=ld1}
C {lab_pin.sym} 440 2220 0 0 {name=l224 lab=vss}
T {as the phase bus load} 640 2140 0 0 0.15 0.15 {}
C {capa.sym} 680 2220 0 0 {name=Cbb value=\{7.4f*cap_scale\} m=1}
C {lab_pin.sym} 680 2190 0 0 {name=l225 lab=rout}
C {lab_pin.sym} 680 2250 0 0 {name=l226 lab=rkb}
T {as in the interpolator} 900 2140 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 2220 0 0 {name=Nlb model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 960 2190 0 0 {name=l227 lab=rkb}
C {lab_pin.sym} 960 2250 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 920 2220 0 0 {name=l229 lab=ld2}
C {lab_pin.sym} 960 2220 0 0 {name=l230 lab=vss}
T {senses the replica node at mid-rail like an arbiter input} 1160 2140 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 2220 0 0 {name=Nps model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 2190 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1220 2250 0 0 {name=l232 lab=rsum}
C {lab_pin.sym} 1180 2220 0 0 {name=l233 lab=rnode}
C {lab_pin.sym} 1220 2220 0 0 {name=l234 lab=vdd}
T {senses the replica node at mid-rail like an arbiter input} -140 2380 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 2460 0 0 {name=Nns model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -80 2430 0 0 {name=l235 lab=rsum}
C {lab_pin.sym} -80 2490 0 0 {name=l236 lab=vss}
C {lab_pin.sym} -120 2460 0 0 {name=l237 lab=rnode}
C {lab_pin.sym} -80 2460 0 0 {name=l238 lab=vss}
T {summing node load} 120 2380 0 0 0.15 0.15 {}
C {capa.sym} 160 2460 0 0 {name=Cf value=\{1f*cap_scale\} m=1}
C {lab_pin.sym} 160 2430 0 0 {name=l239 lab=rsum}
C {lab_pin.sym} 160 2490 0 0 {name=l240 lab=vss}
T {2+2 fins: loads like two arbiter inputs} 380 2380 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 2460 0 0 {name=Npy model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 2430 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 440 2490 0 0 {name=l242 lab=ev}
C {lab_pin.sym} 400 2460 0 0 {name=l243 lab=rsum}
C {lab_pin.sym} 440 2460 0 0 {name=l244 lab=vdd}
T {2+2 fins: loads like two arbiter inputs} 640 2380 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 2460 0 0 {name=Nny model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 2430 0 0 {name=l245 lab=ev}
C {lab_pin.sym} 700 2490 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 660 2460 0 0 {name=l247 lab=rsum}
C {lab_pin.sym} 700 2460 0 0 {name=l248 lab=vss}
T {reset pulse width} 900 2380 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 2460 0 0 {name=Npe1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 2430 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 960 2490 0 0 {name=l250 lab=e1}
C {lab_pin.sym} 920 2460 0 0 {name=l251 lab=ev}
C {lab_pin.sym} 960 2460 0 0 {name=l252 lab=vdd}
T {reset pulse width} 1160 2380 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 2460 0 0 {name=Nne1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 2430 0 0 {name=l253 lab=e1}
C {lab_pin.sym} 1220 2490 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1180 2460 0 0 {name=l255 lab=ev}
C {lab_pin.sym} 1220 2460 0 0 {name=l256 lab=vss}
T {reset pulse width} -140 2620 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 2700 0 0 {name=Npe2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 2670 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} -80 2730 0 0 {name=l258 lab=e2}
C {lab_pin.sym} -120 2700 0 0 {name=l259 lab=e1}
C {lab_pin.sym} -80 2700 0 0 {name=l260 lab=vdd}
T {reset pulse width} 120 2620 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 2700 0 0 {name=Nne2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 2670 0 0 {name=l261 lab=e2}
C {lab_pin.sym} 180 2730 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 140 2700 0 0 {name=l263 lab=e1}
C {lab_pin.sym} 180 2700 0 0 {name=l264 lab=vss}
T {reset pulse width} 380 2620 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 2700 0 0 {name=Npe3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 2670 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 440 2730 0 0 {name=l266 lab=e3}
C {lab_pin.sym} 400 2700 0 0 {name=l267 lab=e2}
C {lab_pin.sym} 440 2700 0 0 {name=l268 lab=vdd}
T {reset pulse width} 640 2620 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 2700 0 0 {name=Nne3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 2670 0 0 {name=l269 lab=e3}
C {lab_pin.sym} 700 2730 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 660 2700 0 0 {name=l271 lab=e2}
C {lab_pin.sym} 700 2700 0 0 {name=l272 lab=vss}
T {sets the reset pulse width} 900 2620 0 0 0.15 0.15 {}
C {capa.sym} 940 2700 0 0 {name=Ce1 value=\{0.3f*cap_scale\} m=1}
C {lab_pin.sym} 940 2670 0 0 {name=l273 lab=e1}
C {lab_pin.sym} 940 2730 0 0 {name=l274 lab=vss}
T {sets the reset pulse width} 1160 2620 0 0 0.15 0.15 {}
C {capa.sym} 1200 2700 0 0 {name=Ce2 value=\{0.3f*cap_scale\} m=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l275 lab=e2}
C {lab_pin.sym} 1200 2730 0 0 {name=l276 lab=vss}
T {4 fins: drives the pre-driver} -140 2860 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 2940 0 0 {name=Nnp0 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -80 2910 0 0 {name=l277 lab=pn_0}
C {lab_pin.sym} -80 2970 0 0 {name=l278 lab=vss}
C {lab_pin.sym} -120 2940 0 0 {name=l279 lab=e3}
C {lab_pin.sym} -80 2940 0 0 {name=l280 lab=vss}
T {4 fins: drives the pre-driver} 120 2860 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 2940 0 0 {name=Nnp1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 180 2910 0 0 {name=l281 lab=pn}
C {lab_pin.sym} 180 2970 0 0 {name=l282 lab=pn_0}
C {lab_pin.sym} 140 2940 0 0 {name=l283 lab=ev}
C {lab_pin.sym} 180 2940 0 0 {name=l284 lab=vss}
T {4 fins: drives the pre-driver} 380 2860 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 2940 0 0 {name=Npp0 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 440 2910 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 440 2970 0 0 {name=l286 lab=pn}
C {lab_pin.sym} 400 2940 0 0 {name=l287 lab=ev}
C {lab_pin.sym} 440 2940 0 0 {name=l288 lab=vdd}
T {4 fins: drives the pre-driver} 640 2860 0 0 0.15 0.15 {}
C {sym/pfet.sym} 680 2940 0 0 {name=Npp1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 700 2910 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 700 2970 0 0 {name=l290 lab=pn}
C {lab_pin.sym} 660 2940 0 0 {name=l291 lab=e3}
C {lab_pin.sym} 700 2940 0 0 {name=l292 lab=vdd}
T {8+8 fins: fan-out of 4} 900 2860 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 2940 0 0 {name=Npk1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 960 2910 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 960 2970 0 0 {name=l294 lab=ckb}
C {lab_pin.sym} 920 2940 0 0 {name=l295 lab=pn}
C {lab_pin.sym} 960 2940 0 0 {name=l296 lab=vdd}
T {8+8 fins: fan-out of 4} 1160 2860 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 2940 0 0 {name=Nnk1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 2910 0 0 {name=l297 lab=ckb}
C {lab_pin.sym} 1220 2970 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1180 2940 0 0 {name=l299 lab=pn}
C {lab_pin.sym} 1220 2940 0 0 {name=l300 lab=vss}
T {32+32 fins: 32 arbiter clocks within the reset pulse} -140 3100 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 3180 0 0 {name=Npk2 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} -80 3150 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -80 3210 0 0 {name=l302 lab=clk}
C {lab_pin.sym} -120 3180 0 0 {name=l303 lab=ckb}
C {lab_pin.sym} -80 3180 0 0 {name=l304 lab=vdd}
T {32+32 fins: 32 arbiter clocks within the reset pulse} 120 3100 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 3180 0 0 {name=Nnk2 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 180 3150 0 0 {name=l305 lab=clk}
C {lab_pin.sym} 180 3210 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 140 3180 0 0 {name=l307 lab=ckb}
C {lab_pin.sym} 180 3180 0 0 {name=l308 lab=vss}
T {wire load} 380 3100 0 0 0.15 0.15 {}
C {capa.sym} 420 3180 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 420 3150 0 0 {name=l309 lab=zrn_0}
C {lab_pin.sym} 420 3210 0 0 {name=l310 lab=vss}
C {capa.sym} 680 3180 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 680 3150 0 0 {name=l311 lab=fn1}
C {lab_pin.sym} 680 3210 0 0 {name=l312 lab=vss}
C {capa.sym} 940 3180 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 940 3150 0 0 {name=l313 lab=fx}
C {lab_pin.sym} 940 3210 0 0 {name=l314 lab=vss}
C {capa.sym} 1200 3180 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 3150 0 0 {name=l315 lab=fy}
C {lab_pin.sym} 1200 3210 0 0 {name=l316 lab=vss}
C {capa.sym} -100 3420 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} -100 3390 0 0 {name=l317 lab=fn2}
C {lab_pin.sym} -100 3450 0 0 {name=l318 lab=vss}
C {capa.sym} 160 3420 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 160 3390 0 0 {name=l319 lab=fn3}
C {lab_pin.sym} 160 3450 0 0 {name=l320 lab=vss}
C {capa.sym} 420 3420 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 420 3390 0 0 {name=l321 lab=gn1}
C {lab_pin.sym} 420 3450 0 0 {name=l322 lab=vss}
C {capa.sym} 680 3420 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 680 3390 0 0 {name=l323 lab=gx}
C {lab_pin.sym} 680 3450 0 0 {name=l324 lab=vss}
C {capa.sym} 940 3420 0 0 {name=Cw9 value=\{cwire\} m=1}
C {lab_pin.sym} 940 3390 0 0 {name=l325 lab=gy}
C {lab_pin.sym} 940 3450 0 0 {name=l326 lab=vss}
C {capa.sym} 1200 3420 0 0 {name=Cw10 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 3390 0 0 {name=l327 lab=gn2}
C {lab_pin.sym} 1200 3450 0 0 {name=l328 lab=vss}
C {capa.sym} -100 3660 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} -100 3630 0 0 {name=l329 lab=gn3}
C {lab_pin.sym} -100 3690 0 0 {name=l330 lab=vss}
C {capa.sym} 160 3660 0 0 {name=Cw12 value=\{cwire\} m=1}
C {lab_pin.sym} 160 3630 0 0 {name=l331 lab=gb_0}
C {lab_pin.sym} 160 3690 0 0 {name=l332 lab=vss}
C {capa.sym} 420 3660 0 0 {name=Cw13 value=\{cwire\} m=1}
C {lab_pin.sym} 420 3630 0 0 {name=l333 lab=u_0}
C {lab_pin.sym} 420 3690 0 0 {name=l334 lab=vss}
C {capa.sym} 680 3660 0 0 {name=Cw14 value=\{cwire\} m=1}
C {lab_pin.sym} 680 3630 0 0 {name=l335 lab=v_0}
C {lab_pin.sym} 680 3690 0 0 {name=l336 lab=vss}
C {capa.sym} 940 3660 0 0 {name=Cw15 value=\{cwire\} m=1}
C {lab_pin.sym} 940 3630 0 0 {name=l337 lab=muxb_0}
C {lab_pin.sym} 940 3690 0 0 {name=l338 lab=vss}
C {capa.sym} 1200 3660 0 0 {name=Cw16 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 3630 0 0 {name=l339 lab=pn_0}
C {lab_pin.sym} 1200 3690 0 0 {name=l340 lab=vss}
C {capa.sym} -100 3900 0 0 {name=Cw17 value=\{cwire\} m=1}
C {lab_pin.sym} -100 3870 0 0 {name=l341 lab=zrn}
C {lab_pin.sym} -100 3930 0 0 {name=l342 lab=vss}
C {capa.sym} 160 3900 0 0 {name=Cw18 value=\{cwire\} m=1}
C {lab_pin.sym} 160 3870 0 0 {name=l343 lab=ck4b}
C {lab_pin.sym} 160 3930 0 0 {name=l344 lab=vss}
C {capa.sym} 420 3900 0 0 {name=Cw19 value=\{cwire\} m=1}
C {lab_pin.sym} 420 3870 0 0 {name=l345 lab=ck4}
C {lab_pin.sym} 420 3930 0 0 {name=l346 lab=vss}
C {capa.sym} 680 3900 0 0 {name=Cw20 value=\{cwire\} m=1}
C {lab_pin.sym} 680 3870 0 0 {name=l347 lab=o1}
C {lab_pin.sym} 680 3930 0 0 {name=l348 lab=vss}
C {capa.sym} 940 3900 0 0 {name=Cw21 value=\{cwire\} m=1}
C {lab_pin.sym} 940 3870 0 0 {name=l349 lab=o2}
C {lab_pin.sym} 940 3930 0 0 {name=l350 lab=vss}
C {capa.sym} 1200 3900 0 0 {name=Cw22 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l351 lab=gb}
C {lab_pin.sym} 1200 3930 0 0 {name=l352 lab=vss}
C {capa.sym} -100 4140 0 0 {name=Cw23 value=\{cwire\} m=1}
C {lab_pin.sym} -100 4110 0 0 {name=l353 lab=ra}
C {lab_pin.sym} -100 4170 0 0 {name=l354 lab=vss}
C {capa.sym} 160 4140 0 0 {name=Cw24 value=\{cwire\} m=1}
C {lab_pin.sym} 160 4110 0 0 {name=l355 lab=pa}
C {lab_pin.sym} 160 4170 0 0 {name=l356 lab=vss}
C {capa.sym} 420 4140 0 0 {name=Cw25 value=\{cwire\} m=1}
C {lab_pin.sym} 420 4110 0 0 {name=l357 lab=u}
C {lab_pin.sym} 420 4170 0 0 {name=l358 lab=vss}
C {capa.sym} 680 4140 0 0 {name=Cw26 value=\{cwire\} m=1}
C {lab_pin.sym} 680 4110 0 0 {name=l359 lab=v}
C {lab_pin.sym} 680 4170 0 0 {name=l360 lab=vss}
C {capa.sym} 940 4140 0 0 {name=Cw27 value=\{cwire\} m=1}
C {lab_pin.sym} 940 4110 0 0 {name=l361 lab=muxb}
C {lab_pin.sym} 940 4170 0 0 {name=l362 lab=vss}
C {capa.sym} 1200 4140 0 0 {name=Cw28 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 4110 0 0 {name=l363 lab=mux}
C {lab_pin.sym} 1200 4170 0 0 {name=l364 lab=vss}
C {capa.sym} -100 4380 0 0 {name=Cw29 value=\{cwire\} m=1}
C {lab_pin.sym} -100 4350 0 0 {name=l365 lab=rmid}
C {lab_pin.sym} -100 4410 0 0 {name=l366 lab=vss}
C {capa.sym} 160 4380 0 0 {name=Cw30 value=\{cwire\} m=1}
C {lab_pin.sym} 160 4350 0 0 {name=l367 lab=rout}
C {lab_pin.sym} 160 4410 0 0 {name=l368 lab=vss}
C {capa.sym} 420 4380 0 0 {name=Cw31 value=\{cwire\} m=1}
C {lab_pin.sym} 420 4350 0 0 {name=l369 lab=rdum}
C {lab_pin.sym} 420 4410 0 0 {name=l370 lab=vss}
C {capa.sym} 680 4380 0 0 {name=Cw32 value=\{cwire\} m=1}
C {lab_pin.sym} 680 4350 0 0 {name=l371 lab=rsum}
C {lab_pin.sym} 680 4410 0 0 {name=l372 lab=vss}
C {capa.sym} 940 4380 0 0 {name=Cw33 value=\{cwire\} m=1}
C {lab_pin.sym} 940 4350 0 0 {name=l373 lab=rka}
C {lab_pin.sym} 940 4410 0 0 {name=l374 lab=vss}
C {capa.sym} 1200 4380 0 0 {name=Cw34 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 4350 0 0 {name=l375 lab=rkb}
C {lab_pin.sym} 1200 4410 0 0 {name=l376 lab=vss}
C {capa.sym} -100 4620 0 0 {name=Cw35 value=\{cwire\} m=1}
C {lab_pin.sym} -100 4590 0 0 {name=l377 lab=ev}
C {lab_pin.sym} -100 4650 0 0 {name=l378 lab=vss}
C {capa.sym} 160 4620 0 0 {name=Cw36 value=\{cwire\} m=1}
C {lab_pin.sym} 160 4590 0 0 {name=l379 lab=e1}
C {lab_pin.sym} 160 4650 0 0 {name=l380 lab=vss}
C {capa.sym} 420 4620 0 0 {name=Cw37 value=\{cwire\} m=1}
C {lab_pin.sym} 420 4590 0 0 {name=l381 lab=e2}
C {lab_pin.sym} 420 4650 0 0 {name=l382 lab=vss}
C {capa.sym} 680 4620 0 0 {name=Cw38 value=\{cwire\} m=1}
C {lab_pin.sym} 680 4590 0 0 {name=l383 lab=e3}
C {lab_pin.sym} 680 4650 0 0 {name=l384 lab=vss}
C {capa.sym} 940 4620 0 0 {name=Cw39 value=\{cwire\} m=1}
C {lab_pin.sym} 940 4590 0 0 {name=l385 lab=pn}
C {lab_pin.sym} 940 4650 0 0 {name=l386 lab=vss}
C {capa.sym} 1200 4620 0 0 {name=Cw40 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 4590 0 0 {name=l387 lab=ckb}
C {lab_pin.sym} 1200 4650 0 0 {name=l388 lab=vss}
C {capa.sym} -100 4860 0 0 {name=Cw41 value=\{cwire\} m=1}
C {lab_pin.sym} -100 4830 0 0 {name=l389 lab=clk}
C {lab_pin.sym} -100 4890 0 0 {name=l390 lab=vss}
T {replica of a weight-4 interpolator node} 2160 5540 0 0 0.15 0.15 {}
C {res.sym} 2200 5620 0 0 {name=Rrep value=\{25k*res_scale\} m=1}
C {lab_pin.sym} 2200 5590 0 0 {name=l901 lab=rout}
C {lab_pin.sym} 2200 5650 0 0 {name=l902 lab=rnode}
T {wire load} 2420 5540 0 0 0.15 0.15 {}
C {capa.sym} 2460 5620 0 0 {name=Cw42 value=\{cwire\} m=1}
C {lab_pin.sym} 2460 5590 0 0 {name=l903 lab=rnode}
C {lab_pin.sym} 2460 5650 0 0 {name=l904 lab=vss}
T {replica of a weight-4 interpolator node} 2680 5540 0 0 0.15 0.15 {}
C {capa.sym} 2720 5620 0 0 {name=Crep value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 2720 5590 0 0 {name=l905 lab=rout}
C {lab_pin.sym} 2720 5650 0 0 {name=l906 lab=rnode}
T {as the phase bus load} 2940 5540 0 0 0.15 0.15 {}
C {capa.sym} 2980 5620 0 0 {name=Cbc value=\{14.8f*cap_scale\} m=1}
C {lab_pin.sym} 2980 5590 0 0 {name=l907 lab=rout}
C {lab_pin.sym} 2980 5650 0 0 {name=l908 lab=rkc}
T {as in the interpolator} 3200 5540 0 0 0.15 0.15 {}
C {sym/nfet.sym} 3240 5620 0 0 {name=Nlc model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 3260 5590 0 0 {name=l909 lab=rkc}
C {lab_pin.sym} 3260 5650 0 0 {name=l910 lab=vss}
C {lab_pin.sym} 3220 5620 0 0 {name=l911 lab=ld3}
C {lab_pin.sym} 3260 5620 0 0 {name=l912 lab=vss}
T {as the phase bus load} 3460 5540 0 0 0.15 0.15 {}
C {capa.sym} 3500 5620 0 0 {name=Cbd value=\{1.85f*cap_scale\} m=1}
C {lab_pin.sym} 3500 5590 0 0 {name=l913 lab=rout}
C {lab_pin.sym} 3500 5650 0 0 {name=l914 lab=rkd}
T {as in the interpolator} 3720 5540 0 0 0.15 0.15 {}
C {sym/nfet.sym} 3760 5620 0 0 {name=Nld model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 3780 5590 0 0 {name=l915 lab=rkd}
C {lab_pin.sym} 3780 5650 0 0 {name=l916 lab=vss}
C {lab_pin.sym} 3740 5620 0 0 {name=l917 lab=ld0}
C {lab_pin.sym} 3780 5620 0 0 {name=l918 lab=vss}
T {wire load} 3980 5540 0 0 0.15 0.15 {}
C {capa.sym} 4020 5620 0 0 {name=Cw43 value=\{cwire\} m=1}
C {lab_pin.sym} 4020 5590 0 0 {name=l919 lab=rkd}
C {lab_pin.sym} 4020 5650 0 0 {name=l920 lab=vss}
