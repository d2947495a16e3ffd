v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Arbiter with both outputs} -120 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=m}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=mb}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=vss}
T {4 fins lvt: tail} -140 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 60 0 0 {name=Nt model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -80 90 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=vss}
T {4 fins lvt: senses at mid-rail, gm well above the latch's} 120 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 60 0 0 {name=Nip model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=dl}
C {lab_pin.sym} 180 90 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=vss}
T {4 fins lvt: senses at mid-rail, gm well above the latch's} 380 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 420 60 0 0 {name=Nin model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=dr}
C {lab_pin.sym} 440 90 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 400 60 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 440 60 0 0 {name=l12 lab=vss}
T {1 fin: latch} 640 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 60 0 0 {name=Nxl model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 30 0 0 {name=l13 lab=outl}
C {lab_pin.sym} 700 90 0 0 {name=l14 lab=dl}
C {lab_pin.sym} 660 60 0 0 {name=l15 lab=outr}
C {lab_pin.sym} 700 60 0 0 {name=l16 lab=vss}
T {1 fin: latch} 900 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 60 0 0 {name=Nxr model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=outr}
C {lab_pin.sym} 960 90 0 0 {name=l18 lab=dr}
C {lab_pin.sym} 920 60 0 0 {name=l19 lab=outl}
C {lab_pin.sym} 960 60 0 0 {name=l20 lab=vss}
T {1 fin: latch} 1160 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 60 0 0 {name=Npl model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 90 0 0 {name=l22 lab=outl}
C {lab_pin.sym} 1180 60 0 0 {name=l23 lab=outr}
C {lab_pin.sym} 1220 60 0 0 {name=l24 lab=vdd}
T {1 fin: latch} -140 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 300 0 0 {name=Npr model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -80 330 0 0 {name=l26 lab=outr}
C {lab_pin.sym} -120 300 0 0 {name=l27 lab=outl}
C {lab_pin.sym} -80 300 0 0 {name=l28 lab=vdd}
T {1 fin: reset within the clock pulse} 120 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 160 300 0 0 {name=Nrl model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 180 330 0 0 {name=l30 lab=outl}
C {lab_pin.sym} 140 300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=vdd}
T {1 fin: reset within the clock pulse} 380 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 300 0 0 {name=Nrr model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 440 330 0 0 {name=l34 lab=outr}
C {lab_pin.sym} 400 300 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 440 300 0 0 {name=l36 lab=vdd}
T {1+1 fins: drives one logic input} 640 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 680 300 0 0 {name=Npo model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 700 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 700 330 0 0 {name=l38 lab=m}
C {lab_pin.sym} 660 300 0 0 {name=l39 lab=outl}
C {lab_pin.sym} 700 300 0 0 {name=l40 lab=vdd}
T {1+1 fins: drives one logic input} 900 220 0 0 0.15 0.15 {}
C {sym/nfet.sym} 940 300 0 0 {name=Nno model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 270 0 0 {name=l41 lab=m}
C {lab_pin.sym} 960 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l43 lab=outl}
C {lab_pin.sym} 960 300 0 0 {name=l44 lab=vss}
T {1+1 fins: the same on outr, so both sides carry the same load} 1160 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 300 0 0 {name=Npb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=outr}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {1+1 fins: the same on outr, so both sides carry the same load} -140 460 0 0 0.15 0.15 {}
C {sym/nfet.sym} -100 540 0 0 {name=Nnb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -80 510 0 0 {name=l49 lab=mb}
C {lab_pin.sym} -80 570 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -120 540 0 0 {name=l51 lab=outr}
C {lab_pin.sym} -80 540 0 0 {name=l52 lab=vss}
T {wire load} 120 460 0 0 0.15 0.15 {}
C {capa.sym} 160 540 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 160 510 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 160 570 0 0 {name=l54 lab=vss}
T {wire load} 380 460 0 0 0.15 0.15 {}
C {capa.sym} 420 540 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 420 510 0 0 {name=l55 lab=dl}
C {lab_pin.sym} 420 570 0 0 {name=l56 lab=vss}
T {wire load} 640 460 0 0 0.15 0.15 {}
C {capa.sym} 680 540 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 680 510 0 0 {name=l57 lab=dr}
C {lab_pin.sym} 680 570 0 0 {name=l58 lab=vss}
T {wire load} 900 460 0 0 0.15 0.15 {}
C {capa.sym} 940 540 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 940 510 0 0 {name=l59 lab=outl}
C {lab_pin.sym} 940 570 0 0 {name=l60 lab=vss}
T {wire load} 1160 460 0 0 0.15 0.15 {}
C {capa.sym} 1200 540 0 0 {name=Cw5 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 510 0 0 {name=l61 lab=outr}
C {lab_pin.sym} 1200 570 0 0 {name=l62 lab=vss}
T {wire load} -140 700 0 0 0.15 0.15 {}
C {capa.sym} -100 780 0 0 {name=Cw6 value=\{cwire\} m=1}
C {lab_pin.sym} -100 750 0 0 {name=l63 lab=m}
C {lab_pin.sym} -100 810 0 0 {name=l64 lab=vss}
T {wire load} 120 700 0 0 0.15 0.15 {}
C {capa.sym} 160 780 0 0 {name=Cw7 value=\{cwire\} m=1}
C {lab_pin.sym} 160 750 0 0 {name=l65 lab=mb}
C {lab_pin.sym} 160 810 0 0 {name=l66 lab=vss}
