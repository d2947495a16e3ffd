v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase buffer} -120 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=vss}
T {4+4 fins: the ring is sized for this load} -140 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 60 0 0 {name=Np1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 90 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=in}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=vdd}
T {4+4 fins: the ring is sized for this load} 120 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 160 60 0 0 {name=Nn1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 180 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=in}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=vss}
T {4+4 fins: edge set mostly by the bus load in interp} 380 -20 0 0 0.15 0.15 {}
C {sym/pfet.sym} 420 60 0 0 {name=Np2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 90 0 0 {name=l10 lab=out}
C {lab_pin.sym} 400 60 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 440 60 0 0 {name=l12 lab=vdd}
T {4+4 fins: edge set mostly by the bus load in interp} 640 -20 0 0 0.15 0.15 {}
C {sym/nfet.sym} 680 60 0 0 {name=Nn2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 700 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 700 90 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 660 60 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 700 60 0 0 {name=l16 lab=vss}
T {wire load} 900 -20 0 0 0.15 0.15 {}
C {capa.sym} 940 60 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 940 30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 940 90 0 0 {name=l18 lab=vss}
C {capa.sym} 1200 60 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 1200 90 0 0 {name=l20 lab=vss}
