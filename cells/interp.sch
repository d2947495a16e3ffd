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
T {summing node load} 380 460 0 0 0.15 0.15 {}
C {capa.sym} 420 540 0 0 {name=Cf0 value=\{1f*cap_scale\} m=1}
C {lab_pin.sym} 420 510 0 0 {name=l57 lab=s0}
C {lab_pin.sym} 420 570 0 0 {name=l58 lab=vss}
T {summing node load, trimmed for even steps at ff} 640 460 0 0 0.15 0.15 {}
C {capa.sym} 680 540 0 0 {name=Cf1 value=\{(1f+0.1f)*cap_scale\} m=1}
C {lab_pin.sym} 680 510 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 680 570 0 0 {name=l60 lab=vss}
T {summing node load, trimmed for even steps at ff} 900 460 0 0 0.15 0.15 {}
C {capa.sym} 940 540 0 0 {name=Cf2 value=\{(1f+0.05f)*cap_scale\} m=1}
C {lab_pin.sym} 940 510 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 940 570 0 0 {name=l62 lab=vss}
T {summing node load} 1160 460 0 0 0.15 0.15 {}
C {capa.sym} 1200 540 0 0 {name=Cf3 value=\{1f*cap_scale\} m=1}
C {lab_pin.sym} 1200 510 0 0 {name=l63 lab=s3}
C {lab_pin.sym} 1200 570 0 0 {name=l64 lab=vss}
T {slows the phase edge to overlap the next phase at N 18 to 20} -140 700 0 0 0.15 0.15 {}
C {capa.sym} -100 780 0 0 {name=Cb value=\{8f*cap_scale\} m=1}
C {lab_pin.sym} -100 750 0 0 {name=l65 lab=a}
C {lab_pin.sym} -100 810 0 0 {name=l66 lab=vss}
T {ld0 share of the phase edge} 120 700 0 0 0.15 0.15 {}
C {capa.sym} 160 780 0 0 {name=Cba value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 160 750 0 0 {name=l67 lab=a}
C {lab_pin.sym} 160 810 0 0 {name=l68 lab=ka}
T {2 fins: bottom plate at vss, so it conducts on both edges} 380 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 780 0 0 {name=Nla model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 750 0 0 {name=l69 lab=ka}
C {lab_pin.sym} 440 810 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l71 lab=ld0}
C {lab_pin.sym} 440 780 0 0 {name=l72 lab=vss}
T {ld1 share of the phase edge} 640 700 0 0 0.15 0.15 {}
C {capa.sym} 680 780 0 0 {name=Cbb value=\{6.5f*cap_scale\} m=1}
C {lab_pin.sym} 680 750 0 0 {name=l73 lab=a}
C {lab_pin.sym} 680 810 0 0 {name=l74 lab=kb}
T {2 fins: bottom plate at vss, so it conducts on both edges} 900 700 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 780 0 0 {name=Nlb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 960 750 0 0 {name=l75 lab=kb}
C {lab_pin.sym} 960 810 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l77 lab=ld1}
C {lab_pin.sym} 960 780 0 0 {name=l78 lab=vss}
T {wire load} 1160 700 0 0 0.15 0.15 {}
C {capa.sym} 1200 780 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l79 lab=s0}
C {lab_pin.sym} 1200 810 0 0 {name=l80 lab=vss}
C {capa.sym} -100 1020 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} -100 990 0 0 {name=l81 lab=s1}
C {lab_pin.sym} -100 1050 0 0 {name=l82 lab=vss}
C {capa.sym} 160 1020 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 160 990 0 0 {name=l83 lab=s2}
C {lab_pin.sym} 160 1050 0 0 {name=l84 lab=vss}
C {capa.sym} 420 1020 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 420 990 0 0 {name=l85 lab=s3}
C {lab_pin.sym} 420 1050 0 0 {name=l86 lab=vss}
C {capa.sym} 680 1020 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 680 990 0 0 {name=l87 lab=ka}
C {lab_pin.sym} 680 1050 0 0 {name=l88 lab=vss}
C {capa.sym} 940 1020 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} 940 990 0 0 {name=l89 lab=kb}
C {lab_pin.sym} 940 1050 0 0 {name=l90 lab=vss}
