v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring stage} -200 -400 0 0 0.4 0.4 {}
T {Drive, mirror and keeper devices are 1.75x their first size, with the band elements,
so the fixed wire loads weigh less on each phase in the top band at ss} 400 -380 0 0 0.15 0.15 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=ip}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=op}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=on}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=tp}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=tn}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=vbn}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p10 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=Nphp model=pmos_slvt l=20n nfin=42}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=hp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {42 fins: 2.6x mirror of the V-to-I, starves lightly} -40 50 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 0 0 0 {name=Npip model=pmos_lvt l=20n nfin=42}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=op}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ip}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=hp}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {42 fins: drives up to 32 fF of band load} 220 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 0 0 0 {name=Nnip model=nmos_lvt l=20n nfin=42}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=op}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ip}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=fp}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {42 fins: matches the p side} 480 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Nnfp model=nmos_slvt l=20n nfin=42}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {42 fins: 2.6x mirror of the V-to-I} 740 50 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Nphn model=pmos_slvt l=20n nfin=42}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=hn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {42 fins: 2.6x mirror of the V-to-I, starves lightly} 1000 50 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 0 0 0 {name=Npin model=pmos_lvt l=20n nfin=42}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=on}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=hn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {42 fins: drives up to 32 fF of band load} 1260 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 0 0 0 {name=Nnin model=nmos_lvt l=20n nfin=42}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=on}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=fn}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {42 fins: matches the p side} 1520 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 0 0 0 {name=Nnfn model=nmos_slvt l=20n nfin=42}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=fn}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {42 fins: 2.6x mirror of the V-to-I} 1780 50 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 240 0 0 {name=Npkp model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=op}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=on}
C {lab_pin.sym} 20 210 0 0 {name=l35 lab=hp}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vdd}
T {14 fins: keeper a third of the drive} -40 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 240 0 0 {name=Nnkp model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 280 210 0 0 {name=l37 lab=op}
C {lab_pin.sym} 240 240 0 0 {name=l38 lab=on}
C {lab_pin.sym} 280 270 0 0 {name=l39 lab=fp}
C {lab_pin.sym} 280 240 0 0 {name=l40 lab=vss}
T {14 fins: keeper, starved with the stage} 220 290 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 240 0 0 {name=Npkn model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 540 270 0 0 {name=l41 lab=on}
C {lab_pin.sym} 500 240 0 0 {name=l42 lab=op}
C {lab_pin.sym} 540 210 0 0 {name=l43 lab=hn}
C {lab_pin.sym} 540 240 0 0 {name=l44 lab=vdd}
T {14 fins: keeper a third of the drive} 480 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 240 0 0 {name=Nnkn model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 800 210 0 0 {name=l45 lab=on}
C {lab_pin.sym} 760 240 0 0 {name=l46 lab=op}
C {lab_pin.sym} 800 270 0 0 {name=l47 lab=fn}
C {lab_pin.sym} 800 240 0 0 {name=l48 lab=vss}
T {14 fins: keeper, starved with the stage} 740 290 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 240 0 0 {name=Nptp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1060 270 0 0 {name=l49 lab=tp}
C {lab_pin.sym} 1020 240 0 0 {name=l50 lab=op}
C {lab_pin.sym} 1060 210 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l52 lab=vdd}
T {4 fins: tap, drives divider and output buffer, not scaled because its load is fixed} 1000 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 240 0 0 {name=Nntp model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 210 0 0 {name=l53 lab=tp}
C {lab_pin.sym} 1280 240 0 0 {name=l54 lab=op}
C {lab_pin.sym} 1320 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 240 0 0 {name=l56 lab=vss}
T {4 fins: tap, the same on every phase} 1260 290 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 240 0 0 {name=Nptn model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 270 0 0 {name=l57 lab=tn}
C {lab_pin.sym} 1540 240 0 0 {name=l58 lab=on}
C {lab_pin.sym} 1580 210 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l60 lab=vdd}
T {4 fins: tap, drives divider and output buffer, not scaled because its load is fixed} 1520 290 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 240 0 0 {name=Nntn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1840 210 0 0 {name=l61 lab=tn}
C {lab_pin.sym} 1800 240 0 0 {name=l62 lab=on}
C {lab_pin.sym} 1840 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 240 0 0 {name=l64 lab=vss}
T {4 fins: tap, the same on every phase} 1780 290 0 0 0.15 0.15 {}
T {wire load on each driven net} 0 420 0 0 0.15 0.15 {}
C {capa.sym} 0 480 0 0 {name=Cw1 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 0 450 0 0 {name=l65 lab=op}
C {lab_pin.sym} 0 510 0 0 {name=l66 lab=vss}
C {capa.sym} 260 480 0 0 {name=Cw2 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 260 450 0 0 {name=l67 lab=on}
C {lab_pin.sym} 260 510 0 0 {name=l68 lab=vss}
C {capa.sym} 520 480 0 0 {name=Cw3 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 520 450 0 0 {name=l69 lab=hp}
C {lab_pin.sym} 520 510 0 0 {name=l70 lab=vss}
C {capa.sym} 780 480 0 0 {name=Cw4 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 780 450 0 0 {name=l71 lab=hn}
C {lab_pin.sym} 780 510 0 0 {name=l72 lab=vss}
C {capa.sym} 1040 480 0 0 {name=Cw5 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l73 lab=fp}
C {lab_pin.sym} 1040 510 0 0 {name=l74 lab=vss}
C {capa.sym} 1300 480 0 0 {name=Cw6 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1300 450 0 0 {name=l75 lab=fn}
C {lab_pin.sym} 1300 510 0 0 {name=l76 lab=vss}
C {capa.sym} 1560 480 0 0 {name=Cw7 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l77 lab=tp}
C {lab_pin.sym} 1560 510 0 0 {name=l78 lab=vss}
C {capa.sym} 1820 480 0 0 {name=Cw8 value=\{cwire_ring\} m=1}
C {lab_pin.sym} 1820 450 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 1820 510 0 0 {name=l80 lab=vss}
