v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weighted interpolator} -120 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=b}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=s0}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=s1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=s2}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=s3}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=ld0}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=ld1}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p10 lab=vss}
T {weight 4 from a, 4 fin per side} -140 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 60 0 0 {name=Npa0 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 90 0 0 {name=l2 lab=s0}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=a}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=vdd}
T {weight 4 from a, 4 fin per side} 120 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 60 0 0 {name=Nna0 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=s0}
C {lab_pin.sym} 180 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=a}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=vss}
T {weight 3 from a, 3 fin per side} 380 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 60 0 0 {name=Npa1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 90 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 400 60 0 0 {name=l11 lab=a}
C {lab_pin.sym} 440 60 0 0 {name=l12 lab=vdd}
T {weight 3 from a, 3 fin per side} 640 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 60 0 0 {name=Nna1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 700 30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 700 90 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 660 60 0 0 {name=l15 lab=a}
C {lab_pin.sym} 700 60 0 0 {name=l16 lab=vss}
T {weight 1 from b, 1 fin per side} 900 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 60 0 0 {name=Npb1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 960 90 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 920 60 0 0 {name=l19 lab=b}
C {lab_pin.sym} 960 60 0 0 {name=l20 lab=vdd}
T {weight 1 from b, 1 fin per side} 1160 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 60 0 0 {name=Nnb1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 1220 90 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1220 60 0 0 {name=l24 lab=vss}
T {weight 2 from a, 2 fin per side} -140 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 300 0 0 {name=Npa2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -80 330 0 0 {name=l26 lab=s2}
C {lab_pin.sym} -120 300 0 0 {name=l27 lab=a}
C {lab_pin.sym} -80 300 0 0 {name=l28 lab=vdd}
T {weight 2 from a, 2 fin per side} 120 220 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 300 0 0 {name=Nna2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 270 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 180 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 140 300 0 0 {name=l31 lab=a}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=vss}
T {weight 2 from b, 2 fin per side} 380 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 300 0 0 {name=Npb2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 440 330 0 0 {name=l34 lab=s2}
C {lab_pin.sym} 400 300 0 0 {name=l35 lab=b}
C {lab_pin.sym} 440 300 0 0 {name=l36 lab=vdd}
T {weight 2 from b, 2 fin per side} 640 220 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 300 0 0 {name=Nnb2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 270 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 700 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l39 lab=b}
C {lab_pin.sym} 700 300 0 0 {name=l40 lab=vss}
T {weight 1 from a, 1 fin per side} 900 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 940 300 0 0 {name=Npa3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 960 330 0 0 {name=l42 lab=s3}
C {lab_pin.sym} 920 300 0 0 {name=l43 lab=a}
C {lab_pin.sym} 960 300 0 0 {name=l44 lab=vdd}
T {weight 1 from a, 1 fin per side} 1160 220 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 300 0 0 {name=Nna3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=s3}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=a}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {weight 3 from b, 3 fin per side} -140 460 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 540 0 0 {name=Npb3 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} -80 510 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -80 570 0 0 {name=l50 lab=s3}
C {lab_pin.sym} -120 540 0 0 {name=l51 lab=b}
C {lab_pin.sym} -80 540 0 0 {name=l52 lab=vdd}
T {weight 3 from b, 3 fin per side} 120 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 540 0 0 {name=Nnb3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 180 510 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 180 570 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 140 540 0 0 {name=l55 lab=b}
C {lab_pin.sym} 180 540 0 0 {name=l56 lab=vss}
T {fixed edge load} 380 460 0 0 0.15 0.15 {}
C {capa.sym} 420 540 0 0 {name=Cf0 value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 420 510 0 0 {name=l57 lab=s0}
C {lab_pin.sym} 420 570 0 0 {name=l58 lab=vss}
T {4 fins slvt: low series R at mid-rail} 640 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 540 0 0 {name=Nl0a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 700 510 0 0 {name=l59 lab=s0}
C {lab_pin.sym} 700 570 0 0 {name=l60 lab=k0a}
C {lab_pin.sym} 660 540 0 0 {name=l61 lab=ld0}
C {lab_pin.sym} 700 540 0 0 {name=l62 lab=vss}
T {ld0 load} 900 460 0 0 0.15 0.15 {}
C {capa.sym} 940 540 0 0 {name=Cl0a value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 940 510 0 0 {name=l63 lab=k0a}
C {lab_pin.sym} 940 570 0 0 {name=l64 lab=vss}
T {4 fins slvt: low series R at mid-rail} 1160 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 540 0 0 {name=Nl0b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 510 0 0 {name=l65 lab=s0}
C {lab_pin.sym} 1220 570 0 0 {name=l66 lab=k0b}
C {lab_pin.sym} 1180 540 0 0 {name=l67 lab=ld1}
C {lab_pin.sym} 1220 540 0 0 {name=l68 lab=vss}
T {ld1 load} -140 700 0 0 0.15 0.15 {}
C {capa.sym} -100 780 0 0 {name=Cl0b value=\{6f*cap_scale\} m=1}
C {lab_pin.sym} -100 750 0 0 {name=l69 lab=k0b}
C {lab_pin.sym} -100 810 0 0 {name=l70 lab=vss}
T {fixed edge load} 120 700 0 0 0.15 0.15 {}
C {capa.sym} 160 780 0 0 {name=Cf1 value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 160 750 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 160 810 0 0 {name=l72 lab=vss}
T {4 fins slvt: low series R at mid-rail} 380 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 780 0 0 {name=Nl1a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 440 750 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 440 810 0 0 {name=l74 lab=k1a}
C {lab_pin.sym} 400 780 0 0 {name=l75 lab=ld0}
C {lab_pin.sym} 440 780 0 0 {name=l76 lab=vss}
T {ld0 load} 640 700 0 0 0.15 0.15 {}
C {capa.sym} 680 780 0 0 {name=Cl1a value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 680 750 0 0 {name=l77 lab=k1a}
C {lab_pin.sym} 680 810 0 0 {name=l78 lab=vss}
T {4 fins slvt: low series R at mid-rail} 900 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 780 0 0 {name=Nl1b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 960 750 0 0 {name=l79 lab=s1}
C {lab_pin.sym} 960 810 0 0 {name=l80 lab=k1b}
C {lab_pin.sym} 920 780 0 0 {name=l81 lab=ld1}
C {lab_pin.sym} 960 780 0 0 {name=l82 lab=vss}
T {ld1 load} 1160 700 0 0 0.15 0.15 {}
C {capa.sym} 1200 780 0 0 {name=Cl1b value=\{6f*cap_scale\} m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l83 lab=k1b}
C {lab_pin.sym} 1200 810 0 0 {name=l84 lab=vss}
T {fixed edge load} -140 940 0 0 0.15 0.15 {}
C {capa.sym} -100 1020 0 0 {name=Cf2 value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} -100 990 0 0 {name=l85 lab=s2}
C {lab_pin.sym} -100 1050 0 0 {name=l86 lab=vss}
T {4 fins slvt: low series R at mid-rail} 120 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 1020 0 0 {name=Nl2a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 180 990 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 180 1050 0 0 {name=l88 lab=k2a}
C {lab_pin.sym} 140 1020 0 0 {name=l89 lab=ld0}
C {lab_pin.sym} 180 1020 0 0 {name=l90 lab=vss}
T {ld0 load} 380 940 0 0 0.15 0.15 {}
C {capa.sym} 420 1020 0 0 {name=Cl2a value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 420 990 0 0 {name=l91 lab=k2a}
C {lab_pin.sym} 420 1050 0 0 {name=l92 lab=vss}
T {4 fins slvt: low series R at mid-rail} 640 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 1020 0 0 {name=Nl2b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 700 990 0 0 {name=l93 lab=s2}
C {lab_pin.sym} 700 1050 0 0 {name=l94 lab=k2b}
C {lab_pin.sym} 660 1020 0 0 {name=l95 lab=ld1}
C {lab_pin.sym} 700 1020 0 0 {name=l96 lab=vss}
T {ld1 load} 900 940 0 0 0.15 0.15 {}
C {capa.sym} 940 1020 0 0 {name=Cl2b value=\{6f*cap_scale\} m=1}
C {lab_pin.sym} 940 990 0 0 {name=l97 lab=k2b}
C {lab_pin.sym} 940 1050 0 0 {name=l98 lab=vss}
T {fixed edge load} 1160 940 0 0 0.15 0.15 {}
C {capa.sym} 1200 1020 0 0 {name=Cf3 value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 1200 990 0 0 {name=l99 lab=s3}
C {lab_pin.sym} 1200 1050 0 0 {name=l100 lab=vss}
T {4 fins slvt: low series R at mid-rail} -140 1180 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 1260 0 0 {name=Nl3a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -80 1230 0 0 {name=l101 lab=s3}
C {lab_pin.sym} -80 1290 0 0 {name=l102 lab=k3a}
C {lab_pin.sym} -120 1260 0 0 {name=l103 lab=ld0}
C {lab_pin.sym} -80 1260 0 0 {name=l104 lab=vss}
T {ld0 load} 120 1180 0 0 0.15 0.15 {}
C {capa.sym} 160 1260 0 0 {name=Cl3a value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 160 1230 0 0 {name=l105 lab=k3a}
C {lab_pin.sym} 160 1290 0 0 {name=l106 lab=vss}
T {4 fins slvt: low series R at mid-rail} 380 1180 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 1260 0 0 {name=Nl3b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 440 1230 0 0 {name=l107 lab=s3}
C {lab_pin.sym} 440 1290 0 0 {name=l108 lab=k3b}
C {lab_pin.sym} 400 1260 0 0 {name=l109 lab=ld1}
C {lab_pin.sym} 440 1260 0 0 {name=l110 lab=vss}
T {ld1 load} 640 1180 0 0 0.15 0.15 {}
C {capa.sym} 680 1260 0 0 {name=Cl3b value=\{6f*cap_scale\} m=1}
C {lab_pin.sym} 680 1230 0 0 {name=l111 lab=k3b}
C {lab_pin.sym} 680 1290 0 0 {name=l112 lab=vss}
T {wire load} 900 1180 0 0 0.15 0.15 {}
C {capa.sym} 940 1260 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 940 1230 0 0 {name=l113 lab=s0}
C {lab_pin.sym} 940 1290 0 0 {name=l114 lab=vss}
C {capa.sym} 1200 1260 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 1230 0 0 {name=l115 lab=s1}
C {lab_pin.sym} 1200 1290 0 0 {name=l116 lab=vss}
C {capa.sym} -100 1500 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} -100 1470 0 0 {name=l117 lab=s2}
C {lab_pin.sym} -100 1530 0 0 {name=l118 lab=vss}
C {capa.sym} 160 1500 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1470 0 0 {name=l119 lab=s3}
C {lab_pin.sym} 160 1530 0 0 {name=l120 lab=vss}
C {capa.sym} 420 1500 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=k0a}
C {lab_pin.sym} 420 1530 0 0 {name=l122 lab=vss}
C {capa.sym} 680 1500 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 680 1470 0 0 {name=l123 lab=k0b}
C {lab_pin.sym} 680 1530 0 0 {name=l124 lab=vss}
C {capa.sym} 940 1500 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 940 1470 0 0 {name=l125 lab=k1a}
C {lab_pin.sym} 940 1530 0 0 {name=l126 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=Cw8 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l127 lab=k1b}
C {lab_pin.sym} 1200 1530 0 0 {name=l128 lab=vss}
C {capa.sym} -100 1740 0 0 {name=Cw9 value=\{cwire\} m=1}
C {lab_pin.sym} -100 1710 0 0 {name=l129 lab=k2a}
C {lab_pin.sym} -100 1770 0 0 {name=l130 lab=vss}
C {capa.sym} 160 1740 0 0 {name=Cw10 value=\{cwire\} m=1}
C {lab_pin.sym} 160 1710 0 0 {name=l131 lab=k2b}
C {lab_pin.sym} 160 1770 0 0 {name=l132 lab=vss}
C {capa.sym} 420 1740 0 0 {name=Cw11 value=\{cwire\} m=1}
C {lab_pin.sym} 420 1710 0 0 {name=l133 lab=k3a}
C {lab_pin.sym} 420 1770 0 0 {name=l134 lab=vss}
C {capa.sym} 680 1740 0 0 {name=Cw12 value=\{cwire\} m=1}
C {lab_pin.sym} 680 1710 0 0 {name=l135 lab=k3b}
C {lab_pin.sym} 680 1770 0 0 {name=l136 lab=vss}
