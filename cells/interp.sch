v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitive interpolator} -120 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=b}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=s0}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=s1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=s2}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=s3}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=ld0}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=ld1}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=ld2}
C {iopin.sym} -300 -80 0 0 {name=p12 lab=ld3}
C {iopin.sym} -300 -60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p11 lab=vss}
T {weight 4 from a: 4 units} -140 -20 0 0 0.15 0.15 {}
C {capa.sym} -100 60 0 0 {name=Ca0 value=\{4*1f*cap_scale\} m=1}
C {lab_pin.sym} -100 30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -100 90 0 0 {name=l2 lab=s0}
T {holds the level, same time constant as Ca0} 120 -20 0 0 0.15 0.15 {}
C {res.sym} 160 60 0 0 {name=Ra0 value=\{100k/4*res_scale\} m=1}
C {lab_pin.sym} 160 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 160 90 0 0 {name=l4 lab=s0}
T {weight 3 from a: 3 units} 380 -20 0 0 0.15 0.15 {}
C {capa.sym} 420 60 0 0 {name=Ca1 value=\{3*1f*cap_scale\} m=1}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 420 90 0 0 {name=l6 lab=s1}
T {holds the level, same time constant as Ca1} 640 -20 0 0 0.15 0.15 {}
C {res.sym} 680 60 0 0 {name=Ra1 value=\{100k/3*res_scale\} m=1}
C {lab_pin.sym} 680 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 680 90 0 0 {name=l8 lab=s1}
T {weight 1 from b} 900 -20 0 0 0.15 0.15 {}
C {capa.sym} 940 60 0 0 {name=Cb1 value=\{1*1f*cap_scale\} m=1}
C {lab_pin.sym} 940 30 0 0 {name=l9 lab=b}
C {lab_pin.sym} 940 90 0 0 {name=l10 lab=s1}
T {holds the level, same time constant as Cb1} 1160 -20 0 0 0.15 0.15 {}
C {res.sym} 1200 60 0 0 {name=Rb1 value=\{100k/1*res_scale\} m=1}
C {lab_pin.sym} 1200 30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 1200 90 0 0 {name=l12 lab=s1}
T {weight 2 from a: 2 units} -140 220 0 0 0.15 0.15 {}
C {capa.sym} -100 300 0 0 {name=Ca2 value=\{2*1f*cap_scale\} m=1}
C {lab_pin.sym} -100 270 0 0 {name=l13 lab=a}
C {lab_pin.sym} -100 330 0 0 {name=l14 lab=s2}
T {holds the level, same time constant as Ca2} 120 220 0 0 0.15 0.15 {}
C {res.sym} 160 300 0 0 {name=Ra2 value=\{100k/2*res_scale\} m=1}
C {lab_pin.sym} 160 270 0 0 {name=l15 lab=a}
C {lab_pin.sym} 160 330 0 0 {name=l16 lab=s2}
T {weight 2 from b} 380 220 0 0 0.15 0.15 {}
C {capa.sym} 420 300 0 0 {name=Cb2 value=\{2*1f*cap_scale\} m=1}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=b}
C {lab_pin.sym} 420 330 0 0 {name=l18 lab=s2}
T {holds the level, same time constant as Cb2} 640 220 0 0 0.15 0.15 {}
C {res.sym} 680 300 0 0 {name=Rb2 value=\{100k/2*res_scale\} m=1}
C {lab_pin.sym} 680 270 0 0 {name=l19 lab=b}
C {lab_pin.sym} 680 330 0 0 {name=l20 lab=s2}
T {weight 1 from a: 1 units} 900 220 0 0 0.15 0.15 {}
C {capa.sym} 940 300 0 0 {name=Ca3 value=\{1*1f*cap_scale\} m=1}
C {lab_pin.sym} 940 270 0 0 {name=l21 lab=a}
C {lab_pin.sym} 940 330 0 0 {name=l22 lab=s3}
T {holds the level, same time constant as Ca3} 1160 220 0 0 0.15 0.15 {}
C {res.sym} 1200 300 0 0 {name=Ra3 value=\{100k/1*res_scale\} m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l23 lab=a}
C {lab_pin.sym} 1200 330 0 0 {name=l24 lab=s3}
T {weight 3 from b} -140 460 0 0 0.15 0.15 {}
C {capa.sym} -100 540 0 0 {name=Cb3 value=\{3*1f*cap_scale\} m=1}
C {lab_pin.sym} -100 510 0 0 {name=l25 lab=b}
C {lab_pin.sym} -100 570 0 0 {name=l26 lab=s3}
T {holds the level, same time constant as Cb3} 120 460 0 0 0.15 0.15 {}
C {res.sym} 160 540 0 0 {name=Rb3 value=\{100k/3*res_scale\} m=1}
C {lab_pin.sym} 160 510 0 0 {name=l27 lab=b}
C {lab_pin.sym} 160 570 0 0 {name=l28 lab=s3}
T {ld1 share of the phase edge} 380 460 0 0 0.15 0.15 {}
C {capa.sym} 420 540 0 0 {name=Cba value=\{3.7f*cap_scale\} m=1}
C {lab_pin.sym} 420 510 0 0 {name=l29 lab=a}
C {lab_pin.sym} 420 570 0 0 {name=l30 lab=ka}
T {6 fins: bottom plate at vss, so it conducts on both edges} 640 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 540 0 0 {name=Nla model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 700 510 0 0 {name=l31 lab=ka}
C {lab_pin.sym} 700 570 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 660 540 0 0 {name=l33 lab=ld1}
C {lab_pin.sym} 700 540 0 0 {name=l34 lab=vss}
T {ld2 share of the phase edge} 900 460 0 0 0.15 0.15 {}
C {capa.sym} 940 540 0 0 {name=Cbb value=\{7.4f*cap_scale\} m=1}
C {lab_pin.sym} 940 510 0 0 {name=l35 lab=a}
C {lab_pin.sym} 940 570 0 0 {name=l36 lab=kb}
T {12 fins: bottom plate at vss, so it conducts on both edges} 1160 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 540 0 0 {name=Nlb model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1220 510 0 0 {name=l37 lab=kb}
C {lab_pin.sym} 1220 570 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 540 0 0 {name=l39 lab=ld2}
C {lab_pin.sym} 1220 540 0 0 {name=l40 lab=vss}
T {wire load} -140 700 0 0 0.15 0.15 {}
C {capa.sym} -100 780 0 0 {name=Cw1 value=\{cwire_fine\} m=1}
C {lab_pin.sym} -100 750 0 0 {name=l41 lab=s0}
C {lab_pin.sym} -100 810 0 0 {name=l42 lab=vss}
T {wire load} 120 700 0 0 0.15 0.15 {}
C {capa.sym} 160 780 0 0 {name=Cw2 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 160 750 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 160 810 0 0 {name=l44 lab=vss}
T {wire load} 380 700 0 0 0.15 0.15 {}
C {capa.sym} 420 780 0 0 {name=Cw3 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 420 750 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 420 810 0 0 {name=l46 lab=vss}
T {wire load} 640 700 0 0 0.15 0.15 {}
C {capa.sym} 680 780 0 0 {name=Cw4 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 680 750 0 0 {name=l47 lab=s3}
C {lab_pin.sym} 680 810 0 0 {name=l48 lab=vss}
T {wire load} 900 700 0 0 0.15 0.15 {}
C {capa.sym} 940 780 0 0 {name=Cw5 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 940 750 0 0 {name=l49 lab=ka}
C {lab_pin.sym} 940 810 0 0 {name=l50 lab=vss}
T {wire load} 1160 700 0 0 0.15 0.15 {}
C {capa.sym} 1200 780 0 0 {name=Cw6 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l51 lab=kb}
C {lab_pin.sym} 1200 810 0 0 {name=l52 lab=vss}
T {ld3 share of the phase edge} -140 940 0 0 0.15 0.15 {}
C {capa.sym} -100 1020 0 0 {name=Cbc value=\{14.8f*cap_scale\} m=1}
C {lab_pin.sym} -100 990 0 0 {name=l53 lab=a}
C {lab_pin.sym} -100 1050 0 0 {name=l54 lab=kc}
T {24 fins: bottom plate at vss, so it conducts on both edges} 120 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 1020 0 0 {name=Nlc model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 180 990 0 0 {name=l55 lab=kc}
C {lab_pin.sym} 180 1050 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 140 1020 0 0 {name=l57 lab=ld3}
C {lab_pin.sym} 180 1020 0 0 {name=l58 lab=vss}
T {wire load} 380 940 0 0 0.15 0.15 {}
C {capa.sym} 420 1020 0 0 {name=Cw7 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 420 990 0 0 {name=l59 lab=kc}
C {lab_pin.sym} 420 1050 0 0 {name=l60 lab=vss}
T {ld0 share of the phase edge} 640 940 0 0 0.15 0.15 {}
C {capa.sym} 680 1020 0 0 {name=Cbd value=\{1.85f*cap_scale\} m=1}
C {lab_pin.sym} 680 990 0 0 {name=l61 lab=a}
C {lab_pin.sym} 680 1050 0 0 {name=l62 lab=kd}
T {3 fins: bottom plate at vss, so it conducts on both edges} 900 940 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 1020 0 0 {name=Nld model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 960 990 0 0 {name=l63 lab=kd}
C {lab_pin.sym} 960 1050 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 920 1020 0 0 {name=l65 lab=ld0}
C {lab_pin.sym} 960 1020 0 0 {name=l66 lab=vss}
T {wire load} 1160 940 0 0 0.15 0.15 {}
C {capa.sym} 1200 1020 0 0 {name=Cw8 value=\{cwire_fine\} m=1}
C {lab_pin.sym} 1200 990 0 0 {name=l67 lab=kd}
C {lab_pin.sym} 1200 1050 0 0 {name=l68 lab=vss}
