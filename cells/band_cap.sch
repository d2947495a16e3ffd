v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band capacitors} -200 -400 0 0 0.4 0.4 {}
T {Every element is 1.75x its first size, with the ring stage, because in the top band
each floating switch node puts nearly all of its wire load on the phase} 400 -380 0 0 0.15 0.15 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=x}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=c1}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=c2}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=c3}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=c4}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=c5}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=c6}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=c7}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=c8}
C {iopin.sym} -300 -180 0 0 {name=p10 lab=c9}
C {iopin.sym} -300 -160 0 0 {name=p11 lab=c10}
C {iopin.sym} -300 -140 0 0 {name=p12 lab=c11}
C {iopin.sym} -300 -120 0 0 {name=p13 lab=c12}
C {iopin.sym} -300 -100 0 0 {name=p14 lab=c13}
C {iopin.sym} -300 -80 0 0 {name=p15 lab=c14}
C {iopin.sym} -300 -60 0 0 {name=p16 lab=c15}
C {iopin.sym} -300 -40 0 0 {name=p17 lab=vss}
C {capa.sym} 0 0 0 0 {name=Ce1 value=\{5.775f*cap_scale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b1}
T {element 1: on in band 0 only, 12 to 15% step, sized between
range_low at ff, 125 C, 0.665 V and band overlap at ss, 125 C, -20% RC} -40 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=Ns1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=b1}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=c1}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 220 50 0 0 0.15 0.15 {}
C {capa.sym} 520 0 0 0 {name=Ce2 value=\{2.740f*cap_scale\} m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=b2}
T {element 2: on in bands below 2, 6.7% step} 480 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Ns2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=b2}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=c2}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 740 50 0 0 0.15 0.15 {}
C {capa.sym} 1040 0 0 0 {name=Ce3 value=\{2.571f*cap_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=b3}
T {element 3: on in bands below 3, 6.7% step} 1000 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=Ns3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 lab=b3}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=c3}
C {lab_pin.sym} 1320 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1260 50 0 0 0.15 0.15 {}
C {capa.sym} 1560 0 0 0 {name=Ce4 value=\{2.410f*cap_scale\} m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=b4}
T {element 4: on in bands below 4, 6.7% step} 1520 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 0 0 0 {name=Ns4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1840 -30 0 0 {name=l21 lab=b4}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=c4}
C {lab_pin.sym} 1840 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l24 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1780 50 0 0 0.15 0.15 {}
C {capa.sym} 0 240 0 0 {name=Ce5 value=\{2.259f*cap_scale\} m=1}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=x}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=b5}
T {element 5: on in bands below 5, 6.7% step} -40 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 240 0 0 {name=Ns5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 210 0 0 {name=l27 lab=b5}
C {lab_pin.sym} 240 240 0 0 {name=l28 lab=c5}
C {lab_pin.sym} 280 270 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 280 240 0 0 {name=l30 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 220 290 0 0 0.15 0.15 {}
C {capa.sym} 520 240 0 0 {name=Ce6 value=\{2.119f*cap_scale\} m=1}
C {lab_pin.sym} 520 210 0 0 {name=l31 lab=x}
C {lab_pin.sym} 520 270 0 0 {name=l32 lab=b6}
T {element 6: on in bands below 6, 6.7% step} 480 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 240 0 0 {name=Ns6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 210 0 0 {name=l33 lab=b6}
C {lab_pin.sym} 760 240 0 0 {name=l34 lab=c6}
C {lab_pin.sym} 800 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 800 240 0 0 {name=l36 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 740 290 0 0 0.15 0.15 {}
C {capa.sym} 1040 240 0 0 {name=Ce7 value=\{1.986f*cap_scale\} m=1}
C {lab_pin.sym} 1040 210 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1040 270 0 0 {name=l38 lab=b7}
T {element 7: on in bands below 7, 6.7% step} 1000 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 240 0 0 {name=Ns7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 210 0 0 {name=l39 lab=b7}
C {lab_pin.sym} 1280 240 0 0 {name=l40 lab=c7}
C {lab_pin.sym} 1320 270 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1320 240 0 0 {name=l42 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1260 290 0 0 0.15 0.15 {}
C {capa.sym} 1560 240 0 0 {name=Ce8 value=\{1.864f*cap_scale\} m=1}
C {lab_pin.sym} 1560 210 0 0 {name=l43 lab=x}
C {lab_pin.sym} 1560 270 0 0 {name=l44 lab=b8}
T {element 8: on in bands below 8, 6.7% step} 1520 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 240 0 0 {name=Ns8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1840 210 0 0 {name=l45 lab=b8}
C {lab_pin.sym} 1800 240 0 0 {name=l46 lab=c8}
C {lab_pin.sym} 1840 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1840 240 0 0 {name=l48 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1780 290 0 0 0.15 0.15 {}
C {capa.sym} 0 480 0 0 {name=Ce9 value=\{1.746f*cap_scale\} m=1}
C {lab_pin.sym} 0 450 0 0 {name=l49 lab=x}
C {lab_pin.sym} 0 510 0 0 {name=l50 lab=b9}
T {element 9: on in bands below 9, 6.7% step} -40 530 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 480 0 0 {name=Ns9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 450 0 0 {name=l51 lab=b9}
C {lab_pin.sym} 240 480 0 0 {name=l52 lab=c9}
C {lab_pin.sym} 280 510 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l54 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 220 530 0 0 0.15 0.15 {}
C {capa.sym} 520 480 0 0 {name=Ce10 value=\{1.638f*cap_scale\} m=1}
C {lab_pin.sym} 520 450 0 0 {name=l55 lab=x}
C {lab_pin.sym} 520 510 0 0 {name=l56 lab=b10}
T {element 10: on in bands below 10, 6.7% step} 480 530 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 480 0 0 {name=Ns10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 450 0 0 {name=l57 lab=b10}
C {lab_pin.sym} 760 480 0 0 {name=l58 lab=c10}
C {lab_pin.sym} 800 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 800 480 0 0 {name=l60 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 740 530 0 0 0.15 0.15 {}
C {capa.sym} 1040 480 0 0 {name=Ce11 value=\{1.536f*cap_scale\} m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l61 lab=x}
C {lab_pin.sym} 1040 510 0 0 {name=l62 lab=b11}
T {element 11: on in bands below 11, 6.7% step} 1000 530 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 480 0 0 {name=Ns11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 450 0 0 {name=l63 lab=b11}
C {lab_pin.sym} 1280 480 0 0 {name=l64 lab=c11}
C {lab_pin.sym} 1320 510 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l66 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1260 530 0 0 0.15 0.15 {}
C {capa.sym} 1560 480 0 0 {name=Ce12 value=\{1.440f*cap_scale\} m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l67 lab=x}
C {lab_pin.sym} 1560 510 0 0 {name=l68 lab=b12}
T {element 12: on in bands below 12, 6.7% step} 1520 530 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 480 0 0 {name=Ns12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1840 450 0 0 {name=l69 lab=b12}
C {lab_pin.sym} 1800 480 0 0 {name=l70 lab=c12}
C {lab_pin.sym} 1840 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1840 480 0 0 {name=l72 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1780 530 0 0 0.15 0.15 {}
C {capa.sym} 0 720 0 0 {name=Ce13 value=\{1.351f*cap_scale\} m=1}
C {lab_pin.sym} 0 690 0 0 {name=l73 lab=x}
C {lab_pin.sym} 0 750 0 0 {name=l74 lab=b13}
T {element 13: on in bands below 13, 6.7% step} -40 770 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 720 0 0 {name=Ns13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 690 0 0 {name=l75 lab=b13}
C {lab_pin.sym} 240 720 0 0 {name=l76 lab=c13}
C {lab_pin.sym} 280 750 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l78 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 220 770 0 0 0.15 0.15 {}
C {capa.sym} 520 720 0 0 {name=Ce14 value=\{1.265f*cap_scale\} m=1}
C {lab_pin.sym} 520 690 0 0 {name=l79 lab=x}
C {lab_pin.sym} 520 750 0 0 {name=l80 lab=b14}
T {element 14: on in bands below 14, 6.7% step} 480 770 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 720 0 0 {name=Ns14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 690 0 0 {name=l81 lab=b14}
C {lab_pin.sym} 760 720 0 0 {name=l82 lab=c14}
C {lab_pin.sym} 800 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 800 720 0 0 {name=l84 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 740 770 0 0 0.15 0.15 {}
C {capa.sym} 1040 720 0 0 {name=Ce15 value=\{1.187f*cap_scale\} m=1}
C {lab_pin.sym} 1040 690 0 0 {name=l85 lab=x}
C {lab_pin.sym} 1040 750 0 0 {name=l86 lab=b15}
T {element 15: on in bands below 15, 6.7% step} 1000 770 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 720 0 0 {name=Ns15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 690 0 0 {name=l87 lab=b15}
C {lab_pin.sym} 1280 720 0 0 {name=l88 lab=c15}
C {lab_pin.sym} 1320 750 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1320 720 0 0 {name=l90 lab=vss}
T {4 fins: 1.75x rounded up, on-resistance times element under 3% of a stage delay} 1260 770 0 0 0.15 0.15 {}
T {wire load on each driven net} 1560 660 0 0 0.15 0.15 {}
C {capa.sym} 1560 720 0 0 {name=Cw1 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1560 690 0 0 {name=l91 lab=b1}
C {lab_pin.sym} 1560 750 0 0 {name=l92 lab=vss}
C {capa.sym} 1820 720 0 0 {name=Cw2 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1820 690 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 1820 750 0 0 {name=l94 lab=vss}
C {capa.sym} 0 960 0 0 {name=Cw3 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 0 930 0 0 {name=l95 lab=b3}
C {lab_pin.sym} 0 990 0 0 {name=l96 lab=vss}
C {capa.sym} 260 960 0 0 {name=Cw4 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 260 930 0 0 {name=l97 lab=b4}
C {lab_pin.sym} 260 990 0 0 {name=l98 lab=vss}
C {capa.sym} 520 960 0 0 {name=Cw5 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 520 930 0 0 {name=l99 lab=b5}
C {lab_pin.sym} 520 990 0 0 {name=l100 lab=vss}
C {capa.sym} 780 960 0 0 {name=Cw6 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 780 930 0 0 {name=l101 lab=b6}
C {lab_pin.sym} 780 990 0 0 {name=l102 lab=vss}
C {capa.sym} 1040 960 0 0 {name=Cw7 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l103 lab=b7}
C {lab_pin.sym} 1040 990 0 0 {name=l104 lab=vss}
C {capa.sym} 1300 960 0 0 {name=Cw8 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1300 930 0 0 {name=l105 lab=b8}
C {lab_pin.sym} 1300 990 0 0 {name=l106 lab=vss}
C {capa.sym} 1560 960 0 0 {name=Cw9 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1560 930 0 0 {name=l107 lab=b9}
C {lab_pin.sym} 1560 990 0 0 {name=l108 lab=vss}
C {capa.sym} 1820 960 0 0 {name=Cw10 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1820 930 0 0 {name=l109 lab=b10}
C {lab_pin.sym} 1820 990 0 0 {name=l110 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw11 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l111 lab=b11}
C {lab_pin.sym} 0 1230 0 0 {name=l112 lab=vss}
C {capa.sym} 260 1200 0 0 {name=Cw12 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l113 lab=b12}
C {lab_pin.sym} 260 1230 0 0 {name=l114 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cw13 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l115 lab=b13}
C {lab_pin.sym} 520 1230 0 0 {name=l116 lab=vss}
C {capa.sym} 780 1200 0 0 {name=Cw14 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l117 lab=b14}
C {lab_pin.sym} 780 1230 0 0 {name=l118 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cw15 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l119 lab=b15}
C {lab_pin.sym} 1040 1230 0 0 {name=l120 lab=vss}
